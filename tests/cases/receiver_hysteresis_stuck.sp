* Y rises on the up ramp and never falls again
vsupply vdd 0 1.8
vcore core 0 pwl(0 0 1u 0 11u 1.8 12u 1.8 22u 0)
vy y 0 pwl(0 0 7.2u 0 7.201u 1.8)
