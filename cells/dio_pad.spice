* dio_pad: bidirectional 1.8 V digital pad on the protection of ain_pad

.subckt dio_pad PAD A OE DS IE PU PD Y VDD VSS

* protection, rail lumps and rail clamp exactly as in ain_pad
xprotect PAD core VDD VSS ain_pad

* final stage straps, apart from the pre-driver's feed
* Inside the driver each source strip has one column of licons along its
* finger, 29 on a 10 um PMOS strip and 23 on an 8 um NMOS strip, at 585 ohm a
* cut on P+ and 185 ohm on N+ (the kit's Magic technology file, extract
* section). With their mcons (9.3 ohm a cut), vias (4.5 ohm), the via2s up
* to the stage's met3 (3.41 ohm, 11 on a PMOS strip and 4 on an NMOS strip)
* and the strip's met1 and met2 below them, a PMOS strip comes to 21.0 ohm
* and an NMOS strip to 9.6 ohm. An end strip carries one finger and the
* others two, so the 37 PMOS strips act as 36.5 in parallel and the 14 NMOS
* strips as 13.1, 0.58 and 0.73 ohm. The met3 from the strips to the pins
* adds 0.18 ohm on VDD_STAGE (6.65 um high over 60 um of strips, then 10 um
* to the right edge) and 0.12 ohm on VSS_STAGE (4.3 um over 27 um, then 2 um
* to the left edge), 0.76 ohm to VDD_STAGE's pin and 0.85 ohm to VSS_STAGE's.
* The driver sits beyond the bond pad, so its current then runs the whole
* 62 um of the side bus down beside the diodes (met1 to met4 4.05 um wide
* and met5 5.6 um wide, 0.139 ohm, with 0.98 um of met2 given up to the core
* signals on the VSS side, 0.142 ohm) and over the array's plates to the
* clamp (0.018 and 0.018 ohm). It shares the bus with the diodes' current,
* which this lump leaves out, so the driver's rail sees up to 0.05 ohm times
* the diodes' current less than the drawn bus gives. The well lumps return
* through the same straps, so the straps carry the final stage's whole
* current.
rstrap_driver_vdd VDD vdd_stage 0.92
rstrap_driver_vss VSS vss_stage 1.01

* well taps of the final stage's legs, to its own rails
* Each leg is a row of 0.29 um strips (0.62 um for the NMOS drains) and 0.5
* um gates, in a tap ring 0.37 um from the diffusion on three sides and 0.87
* um beyond the gate heads on the fourth. The drain junctions inject evenly
* under the row and the current spreads through the well to the ring, so
* the mean drop over the row, solved on a 50 nm grid with the ring's inner
* edge held, gives the lump in squares. Both wells use the low-injection
* sheet resistance, as the primary diodes' lumps do, so they are upper
* bounds under a zap. The contact lumps hold the ring's licons and mcons,
* its met1 and met2 as a twelfth of the loop (current taken in all along it
* and out at one point), and the metal from the ring to the port's pin.
* N-well through the kit's rnwell, as rwell_up: the 14.5 x 10 um base row in
* its 15.3 x 11.2 um ring is 0.0452 squares, written as 1.38 um over the
* ring's two long sides (30.5 um), 77 ohm at typical
rwell_pmos_base nwell_base pmos_base_taps rnwell w=30.5 l=1.38
* 156 licons on its N+ ring (1.19 ohm), their mcons (0.06 ohm), the ring's
* metal (0.97 ohm) and the pin's met2 (0.09 ohm)
rcontact_pmos_base pmos_base_taps vdd_stage 2.31
* the 41.4 x 10 um boost row in its 42.1 x 11.2 um ring, 0.0235 squares,
* 1.98 um over 84.2 um: 40 ohm
rwell_pmos_boost nwell_boost pmos_boost_taps rnwell w=84.2 l=1.98
* 314 licons on its N+ ring (0.59 ohm), their mcons (0.03 ohm), the ring's
* metal (1.73 ohm, its far side being the pin's met2 plate) and that plate
* to the right edge (0.12 ohm)
rcontact_pmos_boost pmos_boost_taps vdd_stage 2.47
* P-well through sw_pw_rs with its tc1 and tc2, as rwell_dn: the 6.0 x 8 um
* base row in its 6.8 x 9.2 um ring is 0.0513 squares, 196 ohm at typical
rwell_nmos_base pwell_base nmos_base_taps r={sw_pw_rs*0.0513} tc1=3.531e-3 tc2=7.238e-6
* 136 licons on its P+ ring (4.30 ohm), their mcons (0.07 ohm), the ring's
* metal (0.53 ohm) and the pin's met2 (0.11 ohm)
rcontact_nmos_base nmos_base_taps vss_stage 5.01
* the 17.5 x 8 um boost row in its 18.2 x 9.2 um ring, 0.0392 squares, 150
* ohm at typical
rwell_nmos_boost pwell_boost nmos_boost_taps r={sw_pw_rs*0.0392} tc1=3.531e-3 tc2=7.238e-6
* 272 licons on its P+ ring (2.15 ohm), their mcons (0.04 ohm), the ring's
* metal (0.81 ohm) and the 24 via2s up to the pin's met3 pad (0.14 ohm)
rcontact_nmos_boost nmos_boost_taps vss_stage 3.14

* ESD sizing of the final stage
* The drains, their contacts and the drain route are sized for the larger of
* the stage's shares with the well lumps in place and shorted, which the zap
* benches print: with the lumps shorted at ss_hot, 64 % of the 1.33 A pulse
* under PS through the PMOS (0.85 A) and 55 % under NS through the NMOS
* (0.73 A), at the PAD route's density (66 mA per um of met3 or met4, 28 mA
* per um of met1 or met2, 2.25 mA a licon or mcon). A PMOS drain strip takes
* 24 mA and holds 29 licons where 11 are needed. An NMOS drain strip takes
* 61 mA, so its drains are 0.62 um wide with two columns, 46 licons where 27
* are needed. The PAD trunk is 13 um of met3, and the assembly joins it to
* the diodes' PAD plate with 13 um of met4 under a met5 tongue. The rings
* hold 470 licons on N+ and 408 on P+, against 378 and 324 needed. The
* rings' own met1 and met2 are as wide as their taps, so they carry 16 to 35
* mA to a leg's port. That covers the well current only while the well lumps
* hold it to tens of milliamps. The shorted bound sends most of the share
* through the wells, and the ring metal does not meet it.

* drains' contacts, which the capacitance-only extraction leaves out
* An NMOS drain strip has 46 licons on N+ at 185 ohm (4.02 ohm), 44 mcons,
* 48 vias and 28 via2s (0.43 ohm), so the 12 strips come to 0.37 ohm. A PMOS
* drain strip has 29 licons on P+ at 585 ohm and 31 other cuts, 21.0 ohm, so
* its 35 strips come to 0.60 ohm. One lump serves both, at the NMOS value.
* It moves VOL at 8 mA by 1.5 %, while the PMOS path's remaining 0.23 ohm
* would move VDD - VOH by under 1 %, and it leaves the drivers' shares of a
* pulse, which size the metal, slightly high.
rdrain_contacts PAD driver_pad 0.37

xdriver driver_pad A OE DS VDD VSS vdd_stage vss_stage nwell_base nwell_boost pwell_base pwell_boost output_driver
xreceiver core IE PU PD Y VDD VSS input_receiver

.ends dio_pad
