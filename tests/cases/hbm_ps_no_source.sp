* the ammeter is missing
vpad pad 0 pwl(0 0 18n 8 2u 0)
vvdd vdd 0 pwl(0 0 18n 2.0 2u 0.1)
vcore core 0 pwl(0 0 18n 2.9 2u 0.5)
