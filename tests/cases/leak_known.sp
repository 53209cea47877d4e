* 100 nA from the supply (18 Mohm at 1.8 V), 0.5 nA drawn from the pad
vsupply vdd 0 pwl(0 0 1u 1.8)
rload vdd 0 18meg
vpad source 0 pwl(0 0 1u 0.9)
rpad source pad 10k
isink pad 0 0.5n
