* stand-in stage: as dio_shoot_vdd_first with the two edges' pulses exchanged
* Rising edge: 12 mA through the VSS strap from 4 to 6 ns, then 2 mA through
* the VDD strap from 5 to 9 ns: 2.0833 pC in common.
* Falling edge: 10 mA through the VDD strap from 19 to 21 ns, then 4 mA
* through the VSS strap from 20 to 23 ns: 4.12 pC in common.
.subckt stand_in pad vdd vss
rstrap_driver_vdd vdd vdd_stage 0.2
rstrap_driver_vss vss vss_stage 0.2
idraw_vdd vdd_stage vss pwl(0 0 5n 0 5.1n 2m 9n 2m 9.1n 0 19n 0 19.1n 10m 21n 10m 21.1n 0)
idraw_vss vdd vss_stage pwl(0 0 4n 0 4.1n 12m 6n 12m 6.1n 0 20n 0 20.1n 4m 23n 4m 23.1n 0)
.ends stand_in

xdut pad vdd 0 stand_in
vsupply vdd 0 1.8
cpad pad 0 20p
vpad pad 0 pwl(0 0 3n 0 4n 1.8 18n 1.8 19n 0)
