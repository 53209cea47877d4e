* supply and cell 2's gate spike at 5 ns, flat for about 30 ps, so a 20 ps run
* sees them and a 100 ps run steps over them: 3.0 V across the rails and 3.9 V
* on core2 against VSS, over a 2.0 V top and gates of 3.2 V and 2.0 V later on
vtlp source 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp source pad1 50
vpad1 pad1 0 pwl(0 0 10n 8 120n 8 130n 0)
vtie pad2 0 0
vvss vss 0 pwl(0 0 10n 1.5 110n 1.5 120n 0 150n 0)
vtop top 0 pwl(0 0 10n 3.5 110n 3.5 120n 0 150n 0)
bvdd vdd 0 v = v(top) + (3.0 + v(vss) - v(top))*exp(-((time - 5n)/20p)^8)
vcore1 core1 0 pwl(0 0 10n 3.5 20n 4.7 30n 3.5 80n 3.5 100n 0.7 110n 1.5 120n 0 150n 0)
vinput input 0 pwl(0 0 10n 1.5 20n 1.5 30n 3.5 50n 1.5 80n 1.0 100n 1.5 110n 1.5 120n 0 150n 0)
bcore2 core2 0 v = v(input) + (3.9 + v(vss) - v(input))*exp(-((time - 5n)/20p)^8)
