* dio_pad output driver, a thick-oxide final stage in two legs and its pre-driver

.subckt output_driver PAD A OE DS VDD VSS VDD_STAGE VSS_STAGE NWELL_BASE NWELL_BOOST PWELL_BASE PWELL_BOOST

* Thin-oxide devices as drawn: each gate's PMOS and NMOS share their poly
* columns, strips are 0.29 um at the ends and fill the column pitch between
* gates, a shared strip is split half to each finger, and perimeters include
* the gate edges. Every thin-oxide PMOS is at least 0.18 um long, because at
* 0.15 um the off PMOS of the pre-driver leaked 1.4 uA at ff, 85 C, beyond
* the 1 uA of the idle supply row.

* leg enables
xoe_inv_p oe_n OE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoe_inv_n oe_n OE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_nand_po en_boost_n OE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
xen_nand_pd en_boost_n DS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.29 as=0.58 pd=2.29 ps=4.58
xen_nand_no en_boost_n OE en_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.32 pd=4.58 ps=2.32
xen_nand_nd en_stack DS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.32 as=0.58 pd=2.32 ps=4.58
* its 4 um NMOS passes a falling OE to the boost NAND quickly
xen_inv_p en_boost en_boost_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_inv_n en_boost en_boost_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* break-before-make
* The gates of each leg see A and a copy of A delayed by about 0.4 ns at
* typical. A NAND turns its PMOS on only once both copies are high and a
* NOR turns its NMOS on only once both are low, while either copy alone
* turns a device off, so every output edge starts with both devices off
* for the delay.
* three inverters at L = 0.2 um set the delay with the wiring on their outputs
xdelay1_p delay1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay1_n delay1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_p delay2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay2_n delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay3_p delay3 delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay3_n delay3 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the late inputs of all four gates
xdelay4_p a_late delay3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdelay4_n a_late delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* After each NAND or NOR come two inverters, each sized so that the edge
* which turns the final device off is three to four times faster than the
* edge which turns it on, which keeps the disable time short.

* base leg, PMOS gate
xnand_base_pa nand_base A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
xnand_base_pl nand_base a_late VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
xnand_base_po nand_base OE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xnand_base_na nand_base A nand_base_stack1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.48 pd=6.58 ps=3.32
xnand_base_nl nand_base_stack2 a_late nand_base_stack1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.48 as=0.48 pd=3.32 ps=3.32
xnand_base_no nand_base_stack2 OE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.48 as=0.87 pd=3.32 ps=6.58
xpfirst_base_p pfirst_base nand_base VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpfirst_base_n pfirst_base nand_base VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 12 um turns the leg off, 4 um turns it on
xpgate_base_p pgate_base pfirst_base VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpgate_base_n pgate_base pfirst_base VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* base leg, NMOS gate
xnor_base_pa nor_base_stack1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58
xnor_base_pl nor_base_stack2 a_late nor_base_stack1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
xnor_base_po nor_base oe_n nor_base_stack2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.435 pd=6.58 ps=3.29
xnor_base_na nor_base A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.16 as=0.29 pd=1.32 ps=2.58
xnor_base_nl nor_base a_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.16 as=0.16 pd=1.32 ps=1.32
xnor_base_no nor_base oe_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.16 pd=2.58 ps=1.32
xnfirst_base_p nfirst_base nor_base VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnfirst_base_n nfirst_base nor_base VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6 um turns the leg off, 3 um turns it on
xngate_base_p ngate_base nfirst_base VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xngate_base_n ngate_base nfirst_base VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=0.96 pd=13.16 ps=6.64

* boost leg, PMOS gate
* The boost leg's NAND and NOR are folded into two stacks of half width, so
* that their 6 um series devices fit the pre-driver's row.
xnand_boost_pa nand_boost A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnand_boost_pl nand_boost a_late VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_boost_pe nand_boost en_boost VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_boost_na1 nand_boost A nand_boost_stack1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.48 pd=6.58 ps=3.32
xnand_boost_na2 nand_boost A nand_boost_stack4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.48 pd=6.58 ps=3.32
xnand_boost_nl1 nand_boost_stack2 a_late nand_boost_stack1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.48 as=0.48 pd=3.32 ps=3.32
xnand_boost_nl2 nand_boost_stack4 a_late nand_boost_stack3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.48 as=0.48 pd=3.32 ps=3.32
xnand_boost_ne1 nand_boost_stack2 en_boost VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.48 as=0.48 pd=3.32 ps=3.32
xnand_boost_ne2 nand_boost_stack3 en_boost VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.48 as=0.48 pd=3.32 ps=3.32
xpfirst_boost_p pfirst_boost nand_boost VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfirst_boost_n pfirst_boost nand_boost VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=1.28 pd=17.16 ps=8.64
* 40 um turns the leg off, 12 um turns it on
xpgate_boost_p pgate_boost pfirst_boost VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=8 ad=7.25 as=5.8 pd=52.9 ps=42.32
xpgate_boost_n pgate_boost pfirst_boost VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.44 as=2.44 pd=17.22 ps=17.22

* boost leg, NMOS gate
xnor_boost_pa1 nor_boost_stack1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58
xnor_boost_pa2 nor_boost_stack4 A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58
xnor_boost_pl1 nor_boost_stack2 a_late nor_boost_stack1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
xnor_boost_pl2 nor_boost_stack4 a_late nor_boost_stack3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
xnor_boost_pe1 nor_boost en_boost_n nor_boost_stack2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
xnor_boost_pe2 nor_boost en_boost_n nor_boost_stack3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
xnor_boost_na nor_boost A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.32 as=0.58 pd=2.64 ps=5.16
xnor_boost_nl nor_boost a_late VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.32 as=0.32 pd=2.64 ps=2.64
xnor_boost_ne nor_boost en_boost_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.32 as=0.32 pd=2.64 ps=2.64
xnfirst_boost_p nfirst_boost nor_boost VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
xnfirst_boost_n nfirst_boost nor_boost VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 20 um turns the leg off, 10 um turns it on
xngate_boost_p ngate_boost nfirst_boost VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
xngate_boost_n ngate_boost nfirst_boost VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.72 as=3.72 pd=25.86 ps=25.86

* final stage, one instance a finger
* The kit's g5v0d10v5 cards put a fixed 50 ohm body network in every
* instance, so the instance count sets the drains' share of an ESD pulse and
* must match the drawing. Each leg is one row, S D S ... S, with an even
* number of fingers, so every drain strip is shared. Strips are 0.29 um wide
* with one licon column, but for the NMOS drains, which are 0.62 um wide with
* two: each carries 61 mA of the NMOS share of a pad pulse, 27 licons, while
* one column on an 8 um strip holds 23. A shared strip is split half to each
* finger, an end source strip belongs to its finger alone, and perimeters
* include the gate edges.

* PMOS base leg: 18 fingers of 10 um, 2.3 mA at 0.45 V at ss_cold
xp_base1 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
xp_base2 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base3 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base4 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base5 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base6 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base7 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base8 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base9 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base10 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base11 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base12 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base13 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base14 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base15 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base16 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base17 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_base18 PAD pgate_base VDD_STAGE NWELL_BASE sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58

* PMOS boost leg: 52 fingers of 10 um, 6.6 mA at 0.45 V at ss_cold
xp_boost1 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
xp_boost2 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost3 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost4 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost5 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost6 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost7 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost8 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost9 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost10 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost11 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost12 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost13 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost14 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost15 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost16 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost17 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost18 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost19 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost20 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost21 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost22 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost23 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost24 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost25 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost26 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost27 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost28 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost29 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost30 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost31 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost32 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost33 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost34 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost35 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost36 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost37 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost38 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost39 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost40 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost41 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost42 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost43 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost44 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost45 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost46 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost47 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost48 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost49 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost50 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost51 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xp_boost52 PAD pgate_boost VDD_STAGE NWELL_BOOST sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58

* NMOS base leg: 6 fingers of 8 um, 2.3 mA at 0.45 V at ss_hot
xn_base1 PAD ngate_base VSS_STAGE PWELL_BASE sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=2.32 pd=8.62 ps=16.58
xn_base2 PAD ngate_base VSS_STAGE PWELL_BASE sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_base3 PAD ngate_base VSS_STAGE PWELL_BASE sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_base4 PAD ngate_base VSS_STAGE PWELL_BASE sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_base5 PAD ngate_base VSS_STAGE PWELL_BASE sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_base6 PAD ngate_base VSS_STAGE PWELL_BASE sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=2.32 pd=8.62 ps=16.58

* NMOS boost leg: 18 fingers of 8 um, 6.9 mA at 0.45 V at ss_hot
xn_boost1 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=2.32 pd=8.62 ps=16.58
xn_boost2 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost3 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost4 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost5 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost6 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost7 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost8 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost9 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost10 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost11 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost12 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost13 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost14 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost15 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost16 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost17 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=1.16 pd=8.62 ps=8.29
xn_boost18 PAD ngate_boost VSS_STAGE PWELL_BOOST sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.48 as=2.32 pd=8.62 ps=16.58

.ends output_driver
