* stand-in pad on 1.8 V: A edges at 2, 12, 22 and 37 ns (0.1 ns), PAD
* following 1.5 and 1.8 ns later with DS high, then 3.5 and 4.1 ns later
vsupply vdd 0 1.8
va a 0 pwl(0 0 2n 0 2.1n 1.8 12n 1.8 12.1n 0 22n 0 22.1n 1.8 37n 1.8 37.1n 0)
vpad pad 0 pwl(0 0 3.45n 0 3.65n 1.8 13.75n 1.8 13.95n 0 25.45n 0 25.65n 1.8 41.05n 1.8 41.25n 0)
