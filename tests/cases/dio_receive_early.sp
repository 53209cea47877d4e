* Y switches before PAD on both edges
vsupply vdd 0 1.8
vpad pad 0 pwl(0 0 10n 0 11n 1.8 25n 1.8 26n 0)
vy y 0 pwl(0 0 10.1n 0 10.3n 1.8 25.1n 1.8 25.3n 0)
