* stand-in pad: 0.2 V rising to 0.4 V over the last 10 ns, after a high
* start and a 0.9 V spike outside the window
vsupply vdd 0 1.8
vpad pad 0 pwl(0 1.8 5n 1.8 6n 0.1 15n 0.1 16n 0.9 17n 0.1 20n 0.2 30n 0.4)
