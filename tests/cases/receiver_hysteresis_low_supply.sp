* at 1.62 V: Y rises at 1.053 V and falls at 0.567 V
vsupply vdd 0 1.62
vcore core 0 pwl(0 0 1u 0 11u 1.62 12u 1.62 22u 0)
vy y 0 pwl(0 0 7.5u 0 7.501u 1.62 18.5u 1.62 18.501u 0)
