* 1.25 A into the pad, the sign of a positive zap
izap 0 zap pwl(0 0 18n 1.25 2u 0)
vpin zap pad 0
rpad pad 0 1
vcore core 0 pwl(0 0 18n -0.9 2u 0)
