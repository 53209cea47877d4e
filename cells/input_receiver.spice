* dio_pad receiver: Schmitt trigger on CORE with input enable, and weak pulls

.subckt input_receiver CORE IE PU PD Y VDD VSS

* Every device is one finger with its own diffusion, 0.29 um from the gate to
* the end on each side (contact, enclosure and poly spacing), and the
* perimeters include the gate edges. Like the extraction, no device carries
* the stress model's sa, sb and sd.
*
* Every PMOS is at least 0.18 um long. Off with 1.98 V across it at ff, 85 C,
* a pfet_01v8 leaks 4.8 nA per um at 0.15 um and 0.04 nA at 0.18 um, for
* 6 % less drive.

* input enable and its complement
* minimum: it drives the NOR's two gates alone
xie_n ie_bar IE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xie_p ie_bar IE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Schmitt pull-up stack and its feedback to VSS
* p1 and p2 against p3 set the falling threshold, near 0.44 VDD at tt. p3 is
* 0.5 um long, because at ss_cold, with |Vtp| high, a shorter p3 held the
* stacks' middle node so low that the threshold fell to 0.35 VDD.
xs_p1 schmitt_p CORE VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.015 as=1.015 pd=7.58 ps=7.58
xs_p2 schmitt_out CORE schmitt_p VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.015 as=1.015 pd=7.58 ps=7.58
xs_p3 VSS schmitt_out schmitt_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt pull-down stack and its feedback to VDD
* n1 and n2 against n3 set the rising threshold, near 0.60 VDD at tt. Both
* ratios give the three Schmitt rows about equal margins over the corners,
* where cold widens the window and fast and hot narrows it.
xs_n1 schmitt_n CORE schmitt_foot VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xs_n2 schmitt_out CORE schmitt_n VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xs_n3 VDD schmitt_out schmitt_n VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* footer and keeper
* With IE low the footer opens the pull-down stack and the keeper holds the
* Schmitt output at VDD. That turns p3 off and leaves n2 with no drop across
* it, so CORE at mid-rail finds no path between the rails.
* footer about as wide as n1, and in place when the thresholds were set
xfooter schmitt_foot IE VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* keeper minimum: nothing fights it while IE is low
xkeeper schmitt_out IE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output NOR, Y = PAD and IE
* Two PMOS in series at 1.68 um pull Y up about as fast as the NMOS pull it
* down, about 0.1 ns either way into a core inverter at tt.
xnor_p1 nor_mid schmitt_out VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_p2 Y ie_bar nor_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor_n1 Y schmitt_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xnor_n2 Y ie_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* pull-up enable and its complement
* minimum: two switch gates
xpu_n pu_bar PU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_p pu_bar PU VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull switches and resistors
* PD's path passes through a second switch driven by PU's complement, so
* PU wins when both are high. Each switch's on resistance is a few kohm,
* small against the 50 kohm resistors.
* pull-up switch 0.5 um long, so that off it leaks pA rather than nA into PAD
xpull_up_switch pull_up pu_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_down_switch pull_down PD pull_down_low VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_down_block pull_down_low pu_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 50 kohm: 151 squares of 0.35 um at 325 ohm/sq and one head of about 0.7 kohm
xpull_up_resistor pull_up CORE VSS sky130_fd_pr__res_high_po w=0.35 l=49
xpull_down_resistor CORE pull_down VSS sky130_fd_pr__res_high_po w=0.35 l=49

* estimated wire loads until the block is drawn
* About 0.1 fF per um of met1 or li1 with its fringe, on routes of the
* lengths a cell of about 15 x 10 um needs.
* CORE: 20 um to the Schmitt gates and both pull resistors
cwire_core CORE VSS 2f
* Schmitt output: 10 um to p3, n3, the keeper and the NOR
cwire_schmitt schmitt_out VSS 1f
* Y: 50 um of met2 to the cell's Y pin at the core edge
cwire_y Y VSS 5f
* IE's complement: 10 um to the NOR
cwire_ie_bar ie_bar VSS 1f

.ends input_receiver
