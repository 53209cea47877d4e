* 1.25 A into the supply at 18 ns; the gate node is missing
izap 0 zap pwl(0 0 18n 1.25 2u 0)
vpin zap vdd 0
vsupply supply 0 pwl(0 0 18n 2.0 2u 0.1)
bvdd vdd 0 v = v(supply)
