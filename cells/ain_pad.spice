* ain_pad: ESD-protected analog input pad

.subckt ain_pad PAD CORE VDD VSS

* primary diodes with their series lumps
* The kit's 5 V diode model has almost no series resistance, and extraction
* gives capacitance only, so the path from each junction to its bar is lumped
* here: the well from every stripe edge to its tap finger, 0.5 um over the
* 620 um of D_up's edge and the 1240 um of D_dn's, and the contacts. Both
* wells use the low-injection sheet resistance, so they are upper bounds under
* a zap. Contacts are per cut from the kit's Magic technology file (extract
* section): licon 585 ohm on P+ and 185 ohm on N+, mcon 9.3, via 4.5, via2
* and via3 3.41 ohm. The P+ licons set most of it, so D_up's contacts cost
* half as much as its well.
xprimary PAD vdd_well vss_well primary_diodes
* nwell through the kit's rnwell, 1.7 kohm/sq at typical with its own corners
* and temperature coefficients, 0.5 um over 620 um: 1.4 ohm
rwell_up vdd_well up_taps rnwell w=620 l=0.5
* 890 licons on the P+ stripes (0.66 ohm) and 840 mcons, 950 vias and 760 of
* each upper cut under the PAD plate (0.025 ohm); 2564 licons on the N+ taps
* (0.072 ohm) and their mcons and vias (0.005 ohm): 0.76 ohm
rcontact_up up_taps vdd_diodes 0.76
* The P-well has no resistor model of its own, so the lump takes the sheet
* resistance and temperature coefficients of the kit's isolated P-well
* resistor (the kit's ngspice resistor models, section "Isolated Pwell
* Resistors"): sw_pw_rs, 3816 ohm/sq at typical, 2800 at res low and 4850 at
* res high, with tc1 3.531e-3/K and tc2 7.238e-6/K^2 referred to 30 C, which
* ngspice refers to 27 C here (1% low). 0.5 um over 1240 um: 1.54 ohm at
* typical, from 0.96 ohm at ff_cold to 2.40 ohm at ss_hot.
rwell_dn vss_well down_taps r={sw_pw_rs*0.5/1240} tc1=3.531e-3 tc2=7.238e-6
* 1780 licons on the N+ stripes (0.104 ohm) and their upper cuts (0.018 ohm);
* 2782 licons on the P+ taps (0.21 ohm) and their mcons and vias (0.006 ohm):
* 0.33 ohm
rcontact_dn down_taps vss_diodes 0.33

* guard, tapped from the rails beside the diodes
* Its two small diodes are 2 x 16 and 2 x 4 um, so their contacts are few:
* d_up 230 licons on P+ and 118 on its N+ ring, 4.1 ohm; d_dn 55 on N+ and
* 46 on its P+ ring, 16.1 ohm. Each lump is in series with one diode alone.
rcontact_guard_up vdd_diodes guard_vdd 4.1
rcontact_guard_dn vss_diodes guard_vss 16.1
xguard PAD CORE guard_vdd guard_vss secondary_guard

* rails from the diodes to the clamp array, where the ports are
* Beside the diodes each rail is a stack 62 um long, met1 to met4 4.05 um
* wide and met5 5.6 um wide. The diodes' bar feeds it evenly along its
* length, so a third of that length counts, 20.7 um, which gives 0.047 ohm.
* Then VDD crosses the 13.4 um band between the diodes and the array and
* spreads over the array on a met5 plate 66 to 75 um wide (about 28 um at
* 66 um, 0.012 ohm) and reaches the units' met4 islands through 60 via4s
* (0.38 ohm each, 0.006 ohm). VSS does the same on a met4 plate 70 to 75 um
* wide (0.018 ohm).
rrail_vdd1 vdd_diodes vdd_band sky130_fd_pr__res_generic_m1 w=4.05 l=20.7
rrail_vdd2 vdd_diodes vdd_band sky130_fd_pr__res_generic_m2 w=4.05 l=20.7
rrail_vdd3 vdd_diodes vdd_band sky130_fd_pr__res_generic_m3 w=4.05 l=20.7
rrail_vdd4 vdd_diodes vdd_band sky130_fd_pr__res_generic_m4 w=4.05 l=20.7
rrail_vdd5 vdd_diodes vdd_band sky130_fd_pr__res_generic_m5 w=5.6 l=20.7
rrail_vdd_plate vdd_band vdd_plate sky130_fd_pr__res_generic_m5 w=66 l=28
rrail_vdd_via4 vdd_plate VDD 0.0063
rrail_vss1 vss_diodes vss_band sky130_fd_pr__res_generic_m1 w=4.05 l=20.7
rrail_vss2 vss_diodes vss_band sky130_fd_pr__res_generic_m2 w=4.05 l=20.7
rrail_vss3 vss_diodes vss_band sky130_fd_pr__res_generic_m3 w=4.05 l=20.7
rrail_vss4 vss_diodes vss_band sky130_fd_pr__res_generic_m4 w=4.05 l=20.7
rrail_vss5 vss_diodes vss_band sky130_fd_pr__res_generic_m5 w=5.6 l=20.7
rrail_vss_plate vss_band VSS sky130_fd_pr__res_generic_m4 w=70 l=28

* straps to the drawn clamp units and inside them, which extraction leaves out
* Drain strip: met1 0.44 um and met2 0.5 um over 15 um, 0.133 ohm/um, 2.0 ohm end
* to end, drawn on evenly so 0.66 ohm; ten strips a unit, 0.066 ohm. Rail: met2 and
* met3 1.6 um wide over 17.65 um, 0.375 ohm end to end, fed from both ends so
* 0.031 ohm. Contacts of a unit's drains: 390 licons on N+ (0.474 ohm), 390
* mcons, 390 vias and 172 via2s (0.055 ohm), then 88 via3s to the met4 island
* (0.039 ohm). One unit 0.665 ohm, ten in parallel 0.066 ohm. The source side
* has eleven strips, 0.091 ohm of metal, 429 licons (0.431 ohm) and their cuts
* with 172 via3s to the VSS plate (0.072 ohm): 0.059 ohm.
rstrap_vdd VDD vdd_clamp 0.066
rstrap_vss VSS vss_clamp 0.059

* route wire loads, from the assembled cell's flat extraction less those of
* its five leaves (signoff extract of signoff/ain_pad_cell.toml and of each
* leaf's configuration)
* PAD: the met5 bond pad, its strips and the PAD tongue to R_ser
cwire_pad_vdd PAD vdd_diodes 23.5f
cwire_pad_vss PAD vss_diodes 21.8f
* CORE: met2 from the guard down the cell's side to the core edge, 127 um
cwire_core CORE VSS 16.3f
* the met5 VDD plate over the met4 VSS plate of the array, and the buses
cwire_vdd VDD VSS 443f

xclamp vdd_clamp vss_clamp rail_clamp

.ends ain_pad
