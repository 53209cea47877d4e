* stand-in pad: as dio_toggle_known, with no VDD strap lump
.subckt stand_in pad a oe ds ie pu pd y vdd vss
xprotect vdd vss protect_stub
.ends stand_in

.subckt protect_stub vdd vss
vstrap vdd vdd_clamp 0
iclamp vdd_clamp vss pwl(0 0 40n 0 50n 20m 60n 0 300n 0 310n 4m 320n 0)
xclamp vss clamp_stub
.ends protect_stub

.subckt clamp_stub vss
vtrig trig vss 1.797
.ends clamp_stub

xdut pad a oe ds ie pu pd y vdd 0 stand_in
vvdd vdd 0 pwl(0 1.8 40n 1.8 50n 1.5 60n 1.8 100n 1.8 200n 1.75 210n 1.8 500n 1.83 510n 1.8)
vpad pad 0 pulse(0 1.8 100n 0.2n 0.2n 19.8n 40n)
