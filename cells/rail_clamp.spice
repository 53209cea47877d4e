* ain_pad RC-triggered rail clamp

.subckt rail_clamp VDD VSS

xdetector VDD trig VSS rc_detector
xdriver trig gate VDD VSS trigger_inverter

* 10 units of 300 um, 3000 um in all: about 0.45 mA/um at 1.33 A, half of
* what nfet_01v8 carries at slow and hot with 3 V on gate and drain
xunit1 VDD gate VSS clamp_unit
xunit2 VDD gate VSS clamp_unit
xunit3 VDD gate VSS clamp_unit
xunit4 VDD gate VSS clamp_unit
xunit5 VDD gate VSS clamp_unit
xunit6 VDD gate VSS clamp_unit
xunit7 VDD gate VSS clamp_unit
xunit8 VDD gate VSS clamp_unit
xunit9 VDD gate VSS clamp_unit
xunit10 VDD gate VSS clamp_unit

.ends rail_clamp
