* ain_pad: ESD-protected analog input pad

.subckt ain_pad PAD CORE VDD VSS

* primary diodes with their well spreading resistance
* The kit's 5 V diode model has almost no series resistance, so the well path
* from each junction edge to its tap is lumped here. Path 0.5 um (junction edge
* to tap edge) across the facing edge of the stripes. Both use the low-injection
* sheet resistance, so they are upper bounds under a zap.
xprimary PAD vdd_well vss_well primary_diodes
* nwell, 1.7 kohm/sq (the kit's rnwell), 0.5 um over 600 um: 1.4 ohm
rwell_up vdd_well VDD rnwell w=600 l=0.5
* pwell, 4.4 kohm/sq (the kit's Magic rules; no pwell resistor model), 0.5 um over 1200 um
rwell_dn vss_well VSS 1.83

* rail lumps, pad diodes to the clamp
* VDD on met5, 50 um wide over the 120 um from the diodes to the clamp: 2.4 sq, 0.066 ohm
rrail_vdd VDD vdd_clamp sky130_fd_pr__res_generic_m5 w=50 l=120
* VSS on met3 and met4 in parallel, each 50 x 120 um: 2.4 sq at 0.046 ohm/sq, 0.055 ohm
rrail_vss3 VSS vss_clamp sky130_fd_pr__res_generic_m3 w=50 l=120
rrail_vss4 VSS vss_clamp sky130_fd_pr__res_generic_m4 w=50 l=120

xguard PAD CORE vdd_clamp vss_clamp secondary_guard
xclamp vdd_clamp vss_clamp rail_clamp

.ends ain_pad
