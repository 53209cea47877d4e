* ain_pad series resistor and secondary diodes

.subckt secondary_guard PAD CORE VDD VSS

* 1 kohm: limits the secondary diode current to a few mA at 4 to 8 V across it,
* 2 um wide so a few mA is well inside the poly's pulse rating. It is drawn as
* two legs of l 20.15 joined on met1, which LVS joins back into this one.
xser PAD CORE sky130_fd_pr__res_generic_po w=2 l=40.3

* small diodes: they carry only I_sec, and their capacitance sits behind R_ser.
* d_up is 2 x 16 um because the kit's pd2nw_05v5 enters high injection near
* 48 nA/um^2, so at 1 mA and -20 C a 2 x 4 um diode drops 1.013 V and this one
* 0.979 V. d_dn stays 2 x 4 um, because the negative gate row has over 0.5 V
* of margin with it.
xup CORE VDD sky130_fd_pr__diode_pd2nw_05v5 area=32 perim=36
xdn VSS CORE sky130_fd_pr__diode_pw2nd_05v5 area=8 perim=12

.ends secondary_guard
