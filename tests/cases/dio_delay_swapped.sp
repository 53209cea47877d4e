* stand-in pad: as dio_delay_known with the DS-high delays swapped, 1.8 ns
* rising and 1.5 ns falling
vsupply vdd 0 1.8
va a 0 pwl(0 0 2n 0 2.1n 1.8 12n 1.8 12.1n 0 22n 0 22.1n 1.8 37n 1.8 37.1n 0)
vpad pad 0 pwl(0 0 3.75n 0 3.95n 1.8 13.45n 1.8 13.65n 0 25.45n 0 25.65n 1.8 41.05n 1.8 41.25n 0)
