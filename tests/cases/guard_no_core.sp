* the CORE node is missing, R_ser ends on the supply
vvdd vdd 0 1.62
ipad 0 sense pwl(0 0 1u 1m 3u 1m)
vsense sense pad 0
rser pad vdd 1k
