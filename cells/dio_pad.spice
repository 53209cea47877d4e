* dio_pad: bidirectional 1.8 V digital pad on the protection of ain_pad

.subckt dio_pad PAD A OE DS IE PU PD Y VDD VSS

* protection, rail lumps and rail clamp exactly as in ain_pad
xprotect PAD core VDD VSS ain_pad

* final stage straps, apart from the pre-driver's feed
* Each source strip of the final stage has one column of licons along its
* finger, 29 on a 10 um PMOS strip and 23 on an 8 um NMOS strip, at 585 ohm a
* cut on P+ and 185 ohm on N+ (the kit's Magic technology file, extract
* section). With their mcons (9.3 ohm), the met1 on the strip fed from a met2
* crossing at its middle (0.2 ohm) and four vias to it (1.1 ohm), a PMOS
* strip comes to 21.9 ohm and an NMOS strip to 9.8 ohm. The legs have 37 PMOS
* and 14 NMOS source strips, so 0.59 and 0.70 ohm, and the via stacks and
* met4 rails up to the cell's supply plates add about 0.02 ohm. The well
* lumps return through the same straps, so the straps carry the final
* stage's whole current.
rstrap_driver_vdd VDD vdd_stage 0.61
rstrap_driver_vss VSS vss_stage 0.72

* well taps of the final stage's legs, to its own rails
* The driver is not drawn yet, so these lumps take the rows that its netlist
* implies: one row a leg, 0.58 um strips and 0.5 um gates (1.08 um a finger),
* each leg in a well of its own inside a tap ring 0.37 um from the diffusion
* (hvdifftap.15b). The drain junctions inject under the whole row and the
* current spreads through the well to the ring on all four sides. For even
* injection over the row, the mean drop gives its resistance in squares. A
* long row comes close to w/12l, as the 56.7 x 10 um PMOS boost row does
* with 0.016, while the 7.1 x 8 um NMOS base row also drains through its
* ends and gets 0.048 instead of 0.094. Both wells use the low-injection
* sheet resistance, as the primary diodes' lumps do, so they are upper bounds
* under a zap. The licons on the rings are at 0.34 um pitch, one column on
* the PMOS legs' N+ rings and two on the NMOS legs' P+ rings.
* N-well through the kit's rnwell, as rwell_up: the 20.0 x 10 um base row is
* 0.0354 squares, written as 1.47 um over the ring's two long sides (41.5
* um), 60 ohm at typical
rwell_pmos_base nwell_base pmos_base_taps rnwell w=41.5 l=1.47
* 185 licons on its N+ ring (1.00 ohm) and their mcons (0.05 ohm)
rcontact_pmos_base pmos_base_taps vdd_stage 1.05
* the 56.7 x 10 um boost row, 0.0160 squares, 1.84 um over 115 um: 27 ohm
rwell_pmos_boost nwell_boost pmos_boost_taps rnwell w=115 l=1.84
* 401 licons on its N+ ring (0.46 ohm) and their mcons (0.02 ohm)
rcontact_pmos_boost pmos_boost_taps vdd_stage 0.48
* P-well through sw_pw_rs with its tc1 and tc2, as rwell_dn: the 7.1 x 8 um
* base row is 0.0483 squares, 184 ohm at typical
rwell_nmos_base pwell_base nmos_base_taps r={sw_pw_rs*0.0483} tc1=3.531e-3 tc2=7.238e-6
* 194 licons on its P+ ring (3.02 ohm) and their mcons (0.05 ohm)
rcontact_nmos_base nmos_base_taps vss_stage 3.07
* the 20.0 x 8 um boost row, 0.0322 squares, 123 ohm at typical
rwell_nmos_boost pwell_boost nmos_boost_taps r={sw_pw_rs*0.0322} tc1=3.531e-3 tc2=7.238e-6
* 346 licons on its P+ ring (1.69 ohm) and their mcons (0.03 ohm)
rcontact_nmos_boost nmos_boost_taps vss_stage 1.72

* ESD sizing of the final stage
* The drains, their contacts and the rings are sized for the larger of the
* stage's shares with the well lumps in place and shorted, which the zap
* benches print. The larger is with the lumps shorted at ss_hot, 64 % of the
* 1.33 A pulse under PS through the PMOS (0.85 A) and 55 % under NS through
* the NMOS (0.73 A). At the PAD route's density (66 mA per um of met3, 28 mA
* per um of met1 or met2, 2.25 mA a licon or mcon) the drain route needs
* 12.9 um of met3. The 35 PMOS drain strips take 24 mA each, so 11 licons and
* 0.44 um of met1 each way from a crossing at the strip's middle. The 12 NMOS
* drain strips take 61 mA each, so 27 licons and 1.1 um of met1 and met2
* together each way. The rings need 380 licons on N+ and 326 on P+ and hold
* 586 and 540.

xdriver PAD A OE DS VDD VSS vdd_stage vss_stage nwell_base nwell_boost pwell_base pwell_boost output_driver
xreceiver core IE PU PD Y VDD VSS input_receiver

.ends dio_pad
