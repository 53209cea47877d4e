* pad held at 8 V: 68.5 V over 50 ohm gives 1.37 A on the top
vtlp source 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp source pad 50
vpad pad 0 pwl(0 0 10n 8 120n 8 130n 0)
vvdd vdd 0 pwl(0 0 40n 2.1 50n 2.5 60n 2.1 150n 2.1)
vcore core 0 pwl(0 0 40n 2.9 50n 3.2 60n 2.9 150n 2.9)
