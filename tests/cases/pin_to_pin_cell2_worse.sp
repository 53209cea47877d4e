* cell 2 worse; the supply reverses by more than its peak once VSS is back at ground
vtlp source 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp source pad1 50
vpad1 pad1 0 pwl(0 0 10n 8 120n 8 130n 0)
vtie pad2 0 0

* supply 2.0 V on the top, reversed by 2.8 V at 130 ns
vvss vss 0 pwl(0 0 10n 1.5 110n 1.5 120n 0 150n 0)
vvdd vdd 0 pwl(0 0 10n 3.5 110n 3.5 120n 0 130n -2.8 150n 0)

* gate 1 at 2.4 V at 20 ns and -0.3 V at 100 ns
vcore1 core1 0 pwl(0 0 10n 1.5 20n 3.9 30n 1.5 80n 1.5 100n 1.2 110n 1.5 120n 0 150n 0)
* gate 2 at 3.6 V at 30 ns and -1.1 V at 80 ns
vcore2 core2 0 pwl(0 0 10n 1.5 20n 1.5 30n 5.1 50n 1.5 80n 0.4 100n 1.5 110n 1.5 120n 0 150n 0)
