* half the forced current, 0.5 mA
vvdd vdd 0 1.62
ipad 0 sense pwl(0 0 1u 0.5m 3u 0.5m)
vsense sense pad 0
rser pad core 1k
vcore core 0 2.5
