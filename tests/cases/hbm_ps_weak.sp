* 1.15 A at 18 ns, below the standard's least peak at 2 kV
izap 0 zap pwl(0 0 18n 1.15 2u 0)
vpin zap pad 0
rpad pad 0 1
vvdd vdd 0 pwl(0 0 18n 2.0 2u 0.1)
vcore core 0 pwl(0 0 18n 2.9 2u 0.5)
