* stand-in pad: no Y trace
vdd vdd 0 1.8
va a 0 pwl(0 0 40n 0 40.2n 1.8 80n 1.8 80.2n 0 120n 0 120.2n 1.8 200n 1.8 200.2n 0
+ 280n 0 280.2n 1.8 320n 1.8 320.2n 0 360n 0 360.2n 1.8 400n 1.8 400.2n 0 440n 0 440.2n 1.8
+ 520n 1.8 520.2n 0 600n 0 600.2n 1.8 640n 1.8 640.2n 0)
voe oe 0 pwl(0 1.8 680n 1.8 680.2n 0)
vie ie 0 pwl(0 1.8 1000n 1.8 1000.2n 0)
vext external 0 pwl(0 0 680n 0 681n 1.8 720n 1.8 721n 0 760n 0 761n 1.8 840n 1.8 841n 0
+ 920n 0 921n 1.8 960n 1.8 961n 0 1000n 0 1001n 1.8 1040n 1.8 1041n 0)
vy y_other 0 0
