* Y is CORE's complement: high at rest, low on the top of the ramp
vsupply vdd 0 1.8
vcore core 0 pwl(0 0 1u 0 11u 1.8 12u 1.8 22u 0)
vy y 0 pwl(0 1.8 7.2u 1.8 7.201u 0 17.5u 0 17.501u 1.8)
