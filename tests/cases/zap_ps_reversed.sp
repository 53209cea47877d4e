* the pulse reversed: 1.37 A out of the pad, supply and gate low
vtlp source 0 pwl(0 0 10n -76.5 110n -76.5 120n 0)
rtlp source pad 50
vpad pad 0 pwl(0 0 10n -8 120n -8 130n 0)
vvdd vdd 0 pwl(0 0 40n 0.5 150n 0.5)
vcore core 0 pwl(0 0 40n 0.2 150n 0.2)
