* pad 1 held at 12 V: 64.5 V over 50 ohm gives 1.29 A, below 1.33 A
vtlp source 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp source pad1 50
vpad1 pad1 0 pwl(0 0 10n 12 120n 12 130n 0)
vtie pad2 0 0
vvss vss 0 pwl(0 0 10n 1.5 110n 1.5 120n 0 150n 0)
vvdd vdd 0 pwl(0 0 10n 3.5 40n 3.5 50n 4.0 60n 3.5 110n 3.5 120n 0 130n -1.0 150n 0)
vcore1 core1 0 pwl(0 0 10n 3.5 20n 4.7 30n 3.5 80n 3.5 100n 0.7 110n 1.5 120n 0 150n 0)
vcore2 core2 0 pwl(0 0 10n 1.5 20n 1.5 30n 3.5 50n 1.5 80n 1.0 100n 1.5 110n 1.5 120n 0 150n 0)
