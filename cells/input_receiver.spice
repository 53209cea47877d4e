* dio_pad receiver: Schmitt trigger on CORE with input enable, and weak pulls

.subckt input_receiver CORE IE PU PD Y VDD VSS

* Junctions as drawn. An end of a diffusion runs 0.29 um from the gate (contact
* and enclosure), a region shared by two devices is split half to each, and
* the perimeters include the gate edges. Like the extraction, no device
* carries the stress model's sa, sb and sd.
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
xs_p1 schmitt_p CORE VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=0.49 as=1.015 pd=3.78 ps=7.58
xs_p2 schmitt_out CORE schmitt_p VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.015 as=0.49 pd=7.58 ps=3.78
xs_p3 VSS schmitt_out schmitt_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt pull-down stack and its feedback to VDD
* n1 and n2 against n3 set the rising threshold, near 0.60 VDD at tt. Both
* ratios give the three Schmitt rows about equal margins over the corners,
* where cold widens the window and fast and hot narrows it.
xs_n1 schmitt_n CORE schmitt_foot VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.2713 as=0.4288 pd=2.06 ps=2.25
xs_n2 schmitt_out CORE schmitt_n VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.2713 pd=4.08 ps=2.06
xs_n3 VDD schmitt_out schmitt_n VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* footer and keeper
* With IE low the footer opens the pull-down stack and the keeper holds the
* Schmitt output at VDD. That turns p3 off and leaves n2 with no drop across
* it, so CORE at mid-rail finds no path between the rails.
* footer about as wide as n1, and in place when the thresholds were set
xfooter schmitt_foot IE VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4288 as=0.4872 pd=2.25 ps=3.94
* keeper minimum: nothing fights it while IE is low
xkeeper schmitt_out IE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output NOR, Y = PAD and IE
* Two PMOS in series at 1.68 um pull Y up about as fast as the NMOS pull it
* down, about 0.1 ns either way into a core inverter at tt.
xnor_p1 nor_mid schmitt_out VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.2688 as=0.4872 pd=2.0 ps=3.94
xnor_p2 Y ie_bar nor_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.2688 pd=3.94 ps=2.0
xnor_n1 Y schmitt_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1138 pd=1.88 ps=1.0
xnor_n2 Y ie_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1138 pd=1.88 ps=1.0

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
xpull_down_switch pull_down PD pull_down_low VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xpull_down_block pull_down_low pu_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
* About 50 kohm each: 49 um of 0.35 um res_high_po, folded into two stripes of
* 24.5 um joined at their heads, so each pull carries four heads. The 0.35 um
* name is the kit's wrapper that Magic extracts.
xpull_up_resistor1 pull_up pull_up_fold VSS sky130_fd_pr__res_high_po_0p35 l=24.5
xpull_up_resistor2 pull_up_fold CORE VSS sky130_fd_pr__res_high_po_0p35 l=24.5
xpull_down_resistor1 CORE pull_down_fold VSS sky130_fd_pr__res_high_po_0p35 l=24.5
xpull_down_resistor2 pull_down_fold pull_down VSS sky130_fd_pr__res_high_po_0p35 l=24.5

.ends input_receiver
