* ain_pad clamp unit array, one instance a finger

.subckt clamp_unit VDD GATE VSS

* 20 fingers of 15/0.18 um, drains and sources shared between neighbours (0.58 um
* regions, half to each finger); one instance a finger because the kit puts a fixed
* 50 ohm body network in every instance, which must not be shared by 20 fingers
xf1 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf2 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf3 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf4 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf5 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf6 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf7 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf8 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf9 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf10 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf11 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf12 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf13 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf14 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf15 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf16 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf17 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf18 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf19 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58
xf20 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=15.58 ps=15.58

.ends clamp_unit
