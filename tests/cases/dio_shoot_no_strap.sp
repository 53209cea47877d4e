* stand-in stage without its VSS strap lump, so the overlap cannot be read
.subckt stand_in pad vdd vss
rstrap_driver_vdd vdd vdd_stage 0.2
rother vss vss_stage 0.2
idraw_vdd vdd_stage vss pwl(0 0 4n 0 4.1n 10m 6n 10m 6.1n 0 20n 0 20.1n 2m 24n 2m 24.1n 0)
idraw_vss vdd vss_stage pwl(0 0 5n 0 5.1n 4m 8n 4m 8.1n 0 19n 0 19.1n 12m 21n 12m 21.1n 0)
.ends stand_in

xdut pad vdd 0 stand_in
vsupply vdd 0 1.8
cpad pad 0 20p
vpad pad 0 pwl(0 0 3n 0 4n 1.8 18n 1.8 19n 0)
