* CORE 0.88 V above a 1.62 V supply once settled, after a 4.8 V spike on the ramp
vvdd vdd 0 1.62
ipad 0 sense pwl(0 0 1u 1m 3u 1m)
vsense sense pad 0
rser pad core 1k
vcore core 0 pwl(0 1.62 0.5u 4.8 1u 1.62 1.9u 2.5 3u 2.5)
