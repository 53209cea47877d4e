* the receiver's output is missing
vsupply vdd 0 1.8
vpad pad 0 pwl(0 0 10n 0 11n 1.8 25n 1.8 26n 0)
vout out 0 pwl(0 0 10.7n 0 10.9n 1.8 26.1n 1.8 26.3n 0)
