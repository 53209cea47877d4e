* ain_pad clamp gate driver

.subckt trigger_inverter TRIG GATE VDD VSS

* Junctions as drawn: 0.58 um shared drains and sources, 0.48 um sources at
* the ends of each row, perimeters including the gate edges.

* P 300/0.18 in 20 fingers of 15 um: one tenth of the 3000 um clamp, as in the
* kit's own rail clamp, and enough to hold the supply well under 3.0 V at the edge
xp GATE TRIG VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=20
+ ad=87 as=92.7 pd=311.6 ps=342.36

* N 2/0.18 in 2 fingers of 1 um: holds the clamp gate at VSS in normal
* operation. It is kept weak because on a powered cell TRIG sits at the supply
* when a pulse arrives, so this device is on and fights the PMOS, which sees
* only VDD less TRIG; at 30 um it held the powered supply 0.5 V higher.
xn GATE TRIG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=2
+ ad=0.58 as=0.96 pd=3.16 ps=5.92

.ends trigger_inverter
