* CORE ramps as in the bench; Y rises at 0.62 VDD (1.116 V) and falls at 0.45 VDD (0.81 V)
vsupply vdd 0 1.8
vcore core 0 pwl(0 0 1u 0 11u 1.8 12u 1.8 22u 0)
vy y 0 pwl(0 0 7.2u 0 7.201u 1.8 17.5u 1.8 17.501u 0)
