* the sense source is missing
vvdd vdd 0 1.62
ipad 0 pad pwl(0 0 1u 1m 3u 1m)
rser pad core 1k
vcore core 0 2.5
