* core-side buffer and load for the dio_pad benches

* Core output driving A, OE or DS: two inverters with an x4 standard cell's
* output devices (4 um PMOS, 2.6 um NMOS), so the pre-driver sees a real edge.
.subckt dio_core_buffer in out vdd vss
xfirst_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xout_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xout_n out mid vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.377 as=0.566 pd=3.76 ps=5.64
.ends dio_core_buffer

* core inverter on Y
.subckt dio_core_load in vdd vss
xload_p out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends dio_core_load
