* stand-in stage: strap currents as known pulses through 0.2 ohm lumps, 20 pF load
* Rising edge: 10 mA through the VDD strap from 4 to 6 ns, then 4 mA through
* the VSS strap from 5 to 8 ns, 0.1 ns ramps: 4.12 pC in common.
* Falling edge: 12 mA through the VSS strap from 19 to 21 ns, then 2 mA
* through the VDD strap from 20 to 24 ns: 2.0833 pC in common.
.subckt stand_in pad vdd vss
rstrap_driver_vdd vdd vdd_stage 0.2
rstrap_driver_vss vss vss_stage 0.2
idraw_vdd vdd_stage vss pwl(0 0 4n 0 4.1n 10m 6n 10m 6.1n 0 20n 0 20.1n 2m 24n 2m 24.1n 0)
idraw_vss vdd vss_stage pwl(0 0 5n 0 5.1n 4m 8n 4m 8.1n 0 19n 0 19.1n 12m 21n 12m 21.1n 0)
.ends stand_in

xdut pad vdd 0 stand_in
vsupply vdd 0 1.8
cpad pad 0 20p
vpad pad 0 pwl(0 0 3n 0 4n 1.8 18n 1.8 19n 0)
