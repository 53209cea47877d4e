* 1.25 A at 18 ns, with the run stopped at 1 us
izap 0 zap pwl(0 0 18n 1.25 2u 0)
vpin zap pad 0
rpad pad 0 1
vvdd vdd 0 pwl(0 0 18n 2.0 2u 0.1)
vcore core 0 pwl(0 0 18n 2.9 2u 0.5)
.control
stop when time > 1u
.endc
