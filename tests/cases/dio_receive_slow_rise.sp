* Y follows 0.7 ns after the rise and 0.3 ns after the fall
vsupply vdd 0 1.8
vpad pad 0 pwl(0 0 10n 0 11n 1.8 25n 1.8 26n 0)
vy y 0 pwl(0 0 11.1n 0 11.3n 1.8 25.7n 1.8 25.9n 0)
