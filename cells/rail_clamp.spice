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

* route wire loads, from the assembled cell's flat extraction less those of
* the drawn detector, inverter and units: GATE on met2 from the inverter
* along the array's margin and met1 bridges between units, TRIG on met3
cwire_gate_vss gate VSS 16.3f
cwire_gate_vdd gate VDD 4.0f
cwire_trig_vss trig VSS 3.9f
cwire_trig_vdd trig VDD 1.3f

.ends rail_clamp
