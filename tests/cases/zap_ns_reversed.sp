* the pulse reversed: 1.37 A into the pad, CORE held high
vtlp source 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp source pad 50
vpad pad 0 pwl(0 0 10n 8 120n 8 130n 0)
vcore core 0 pwl(0 0 10n 3 150n 3)
