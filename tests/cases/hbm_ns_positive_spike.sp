* 1.25 A out of the pad at 18 ns; the gate spikes to +1.8 V at 2 ns, narrower
* than the whole run's steps, and reaches -0.9 V at 18 ns
izap zap 0 pwl(0 0 18n 1.25 2u 0)
vpin zap pad 0
rpad pad 0 1
vinput input 0 pwl(0 0 18n -0.9 2u 0)
bcore core 0 v = time > 2n && time < 2.04n ? 1.8 : v(input)
