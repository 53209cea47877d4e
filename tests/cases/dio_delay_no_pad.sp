* stand-in pad: no PAD trace
vsupply vdd 0 1.8
va a 0 pwl(0 0 2n 0 2.1n 1.8 12n 1.8 12.1n 0 22n 0 22.1n 1.8 37n 1.8 37.1n 0)
