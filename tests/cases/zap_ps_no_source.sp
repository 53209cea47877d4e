* the TLP source is missing
vpad pad 0 8
vvdd vdd 0 pwl(0 0 40n 2.1 50n 2.5 60n 2.1 150n 2.1)
vcore core 0 pwl(0 0 40n 2.9 50n 3.2 60n 2.9 150n 2.9)
