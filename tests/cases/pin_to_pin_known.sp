* cell 1 worse; VSS at 1.5 V on the top, so figures against ground read high
vtlp source 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp source pad1 50
vpad1 pad1 0 pwl(0 0 10n 8 120n 8 130n 0)
vtie pad2 0 0

* supply 2.0 V on the top, 2.5 V at 50 ns, reversed by 1.0 V at 130 ns
vvss vss 0 pwl(0 0 10n 1.5 110n 1.5 120n 0 150n 0)
vvdd vdd 0 pwl(0 0 10n 3.5 40n 3.5 50n 4.0 60n 3.5 110n 3.5 120n 0 130n -1.0 150n 0)

* gate 1 at 3.2 V at 20 ns and -0.8 V at 100 ns
vcore1 core1 0 pwl(0 0 10n 3.5 20n 4.7 30n 3.5 80n 3.5 100n 0.7 110n 1.5 120n 0 150n 0)
* gate 2 at 2.0 V at 30 ns and -0.5 V at 80 ns
vcore2 core2 0 pwl(0 0 10n 1.5 20n 1.5 30n 3.5 50n 1.5 80n 1.0 100n 1.5 110n 1.5 120n 0 150n 0)
