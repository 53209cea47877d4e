* CORE's trace is missing
vsupply vdd 0 1.8
vsource source 0 pwl(0 0 1u 0 11u 1.8 12u 1.8 22u 0)
vy y 0 pwl(0 0 7.2u 0 7.201u 1.8 17.5u 1.8 17.501u 0)
