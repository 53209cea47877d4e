* ain_pad clamp gate driver

.subckt trigger_inverter TRIG GATE VDD VSS

* P 300/0.18 in 20 fingers of 15 um: charges the 6 pF clamp gate to 1 V within
* 0.3 ns at ss_cold, while the supply still rises at about 7 V/ns
xp GATE TRIG VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=20
+ ad=87 as=92.7 pd=311.6 ps=336.2

* N 30/0.18 in 2 fingers: holds the clamp gate at VSS in normal operation;
* kept small so that it loads TRIG lightly and leaks little
xn GATE TRIG VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.18 nf=2
+ ad=8.7 as=14.4 pd=31.16 ps=61.92

.ends trigger_inverter
