* ain_pad primary pad diodes

.subckt primary_diodes PAD VDD VSS

* pad to supply, 10 P+ stripes 1 x 30 um in nwell, N+ tap stripes between,
* so 600 um of junction edge faces a tap and keeps the spreading lump near 1.4 ohm
xup PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=300 perim=620

* ground to pad, 20 N+ stripes 1 x 30 um in pwell, P+ tap stripes between;
* twice the edge of the upper diode because pwell has 2.6x the sheet resistance of nwell
xdn VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=600 perim=1240

.ends primary_diodes
