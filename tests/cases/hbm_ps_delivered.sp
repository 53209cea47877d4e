* 1.25 A at 18 ns; a 2.5 V supply spike and a 1.5 V gate spike at 2 ns,
* narrower than the whole run's steps, then peaks of 2.0 V and 2.9 V at 18 ns
izap 0 zap pwl(0 0 18n 1.25 2u 0)
vpin zap pad 0
rpad pad 0 1
vsupply supply 0 pwl(0 0 18n 2.0 2u 0.1)
vinput input 0 pwl(0 0 18n 2.9 2u 0.5)
bvdd vdd 0 v = time > 2n && time < 2.04n ? 2.5 : v(supply)
bcore core 0 v = time > 2n && time < 2.04n ? 1.5 : v(input)
