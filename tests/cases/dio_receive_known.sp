* PAD crosses half the supply at 10.5 ns and 25.5 ns; Y follows 0.3 ns after the rise and 0.7 ns after the fall
vsupply vdd 0 1.8
vpad pad 0 pwl(0 0 10n 0 11n 1.8 25n 1.8 26n 0)
vy y 0 pwl(0 0 10.7n 0 10.9n 1.8 26.1n 1.8 26.3n 0)
