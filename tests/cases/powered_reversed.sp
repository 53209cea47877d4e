* the pulse reversed: 1.37 A out of the pad
.subckt stand_in pad core vdd vss
rstrap_vdd vdd vdd_clamp 0.1
iclamp vdd_clamp vss pwl(0 0 20n 0 30n 1.1 60n 1.1 70n 2.0 80n 1.1 110n 1.1 130n 1.3 140n 0)
xclamp vss clamp_stub
.ends stand_in

.subckt clamp_stub vss
vtrig trig vss pwl(0 0 10n 1.797 20n 1.797 30n 2.0 170n 2.1)
.ends clamp_stub

xdut pad core vdd 0 stand_in

vtlp source 0 pwl(0 0 20n 0 30n -76.5 130n -76.5 140n 0)
rtlp source pad 50
vpad pad 0 pwl(0 0 20n 0 30n -8 140n -8 150n 0)
vvdd vdd 0 pwl(0 1.8 9n 1.8 10n 3.6 11n 1.8 20n 1.8 30n 3.0 60n 3.0 70n 3.4 80n 3.0 110n 3.0 130n 3.2 140n 1.8 170n 1.8)
vcore core 0 pwl(0 0 9n 0 10n 4.8 11n 0 20n 0 30n 4.0 50n 4.0 60n 4.2 70n 4.0 140n 0)
