* 1.25 A out of the pad
izap zap 0 pwl(0 0 18n 1.25 2u 0)
vpin zap pad 0
rpad pad 0 1
vvdd vdd 0 pwl(0 0 18n 2.0 2u 0.1)
vcore core 0 pwl(0 0 18n 2.9 2u 0.5)
