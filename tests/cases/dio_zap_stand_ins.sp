* stand-ins for the kit devices that the dio_zap deck and the stub cells name
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rdrain d s 1g
rgate g s 1g
rbody b s 1g
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rdrain d s 1g
rgate g s 1g
rbody b s 1g
.ends
* named as the kit's, so that the listing shows m.<path>.msky130_fd_pr__nfet_g5v0d10v5
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
msky130_fd_pr__nfet_g5v0d10v5 d g s b thick_oxide_stand_in w=1 l=1
.ends
* series resistances of 1 Tohm keep its channel and junctions out of the known answers
.model thick_oxide_stand_in nmos level=1 vto=100 kp=1e-15 rd=1e12 rs=1e12
