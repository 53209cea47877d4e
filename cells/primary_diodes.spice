* ain_pad primary pad diodes

.subckt primary_diodes PAD VDD VSS

* pad to supply, 10 P+ stripes 0.5 x 30.5 um in nwell between N+ tap fingers,
* so 620 um of junction edge faces a tap 0.5 um away and keeps the spreading
* lump near 1.4 ohm. The pulse crosses at that edge, while the bottom wall
* sets most of the capacitance, so the stripes are half as wide as 1 um ones
* and add 0.08 pF less.
xup PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=152.5 perim=620

* ground to pad, 20 N+ stripes 0.5 x 30.5 um in pwell between P+ tap fingers;
* twice the edge of the upper diode because pwell has 2.6x the sheet
* resistance of nwell, and 0.28 pF less than 1 um stripes
xdn VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=305 perim=1240

.ends primary_diodes
