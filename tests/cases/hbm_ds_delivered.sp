* 1.25 A into the supply at 18 ns; a 1.6 V supply spike and a 1.2 V gate spike
* at 2 ns, narrower than the whole run's steps, then 2.0 V and 1.0 V at 18 ns
izap 0 zap pwl(0 0 18n 1.25 2u 0)
vpin zap vdd 0
vsupply supply 0 pwl(0 0 18n 2.0 2u 0.1)
vinput input 0 pwl(0 0 18n 1.0 2u 0)
bvdd vdd 0 v = time > 2n && time < 2.04n ? 1.6 : v(supply)
bcore core 0 v = time > 2n && time < 2.04n ? 1.2 : v(input)
