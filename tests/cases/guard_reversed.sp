* the current drawn out of PAD, -1 mA
vvdd vdd 0 1.62
ipad sense 0 pwl(0 0 1u 1m 3u 1m)
vsense sense pad 0
rser pad core 1k
vcore core 0 2.5
