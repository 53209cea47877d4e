* Y rises at 0.81 V on the up ramp and falls at 1.116 V on the down ramp, a window of -0.306 V
vsupply vdd 0 1.8
vcore core 0 pwl(0 0 1u 0 11u 1.8 12u 1.8 22u 0)
vy y 0 pwl(0 0 5.5u 0 5.501u 1.8 15.8u 1.8 15.801u 0)
