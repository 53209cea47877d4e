* stand-in pad: Y 39.5 ns late, so each of the 18 changes of level is sampled wrong
vdd vdd 0 1.8
va a 0 pwl(0 0 40n 0 40.2n 1.8 80n 1.8 80.2n 0 120n 0 120.2n 1.8 200n 1.8 200.2n 0
+ 280n 0 280.2n 1.8 320n 1.8 320.2n 0 360n 0 360.2n 1.8 400n 1.8 400.2n 0 440n 0 440.2n 1.8
+ 520n 1.8 520.2n 0 600n 0 600.2n 1.8 640n 1.8 640.2n 0)
voe oe 0 pwl(0 1.8 680n 1.8 680.2n 0)
vie ie 0 pwl(0 1.8 1000n 1.8 1000.2n 0)
vext external 0 pwl(0 0 680n 0 681n 1.8 720n 1.8 721n 0 760n 0 761n 1.8 840n 1.8 841n 0
+ 920n 0 921n 1.8 960n 1.8 961n 0 1000n 0 1001n 1.8 1040n 1.8 1041n 0)
vy y 0 pwl(0 0 79.5n 0.0 79.7n 1.8 119.5n 1.8 119.7n 0.0 159.5n 0.0 159.7n 1.8 239.5n 1.8 239.7n 0.0 319.5n 0.0 319.7n 1.8 359.5n 1.8 359.7n 0.0 399.5n 0.0 399.7n 1.8 439.5n 1.8 439.7n 0.0 479.5n 0.0 479.7n 1.8 559.5n 1.8 559.7n 0.0 639.5n 0.0 639.7n 1.8 679.5n 1.8 679.7n 0.0 719.5n 0.0 719.7n 1.8 759.5n 1.8 759.7n 0.0 799.5n 0.0 799.7n 1.8 879.5n 1.8 879.7n 0.0 959.5n 0.0 959.7n 1.8 999.5n 1.8 999.7n 0.0)
