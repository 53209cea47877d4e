* pad held at -8 V: 1.37 A out of the pad; CORE swings both ways
vtlp source 0 pwl(0 0 10n -76.5 110n -76.5 120n 0)
rtlp source pad 50
vpad pad 0 pwl(0 0 10n -8 120n -8 130n 0)
vcore core 0 pwl(0 0 5n 0.5 10n 0 40n -0.7 50n -0.9 60n -0.7 150n 0)
