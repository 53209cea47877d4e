* ain_pad rail clamp trigger network

.subckt rc_detector VDD TRIG VSS

* 310 kohm in 8 segments of 38 um, w 0.35 um (325 ohm/sq plus a 690 ohm head each),
* so tau = 1 us with C_det
xr1 VDD n1 VSS sky130_fd_pr__res_high_po w=0.35 l=38
xr2 n1 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=38
xr3 n2 n3 VSS sky130_fd_pr__res_high_po w=0.35 l=38
xr4 n3 n4 VSS sky130_fd_pr__res_high_po w=0.35 l=38
xr5 n4 n5 VSS sky130_fd_pr__res_high_po w=0.35 l=38
xr6 n5 n6 VSS sky130_fd_pr__res_high_po w=0.35 l=38
xr7 n6 n7 VSS sky130_fd_pr__res_high_po w=0.35 l=38
xr8 n7 TRIG VSS sky130_fd_pr__res_high_po w=0.35 l=38

* C_det, 3.2 pF as two 28 x 28 um plates: one plate may not exceed 40 um a side
xc1 TRIG VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc2 TRIG VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28

.ends rc_detector
