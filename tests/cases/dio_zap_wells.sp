* stub dio_pad whose final stage conducts through its N-well lump
* PAD reaches VDD through 2 ohm and VDD reaches VSS through 1 ohm. The final
* stage is 4 ohm from PAD to the N-well port, the well lump is 6 ohm and the
* VDD strap 0.5 ohm. Under PS the share is 2 / 12.5, 16.0 %, with the lump
* (1.452164 A), and 2 / 6.5, 30.7692 %, with it shorted (1.460352 A).
.subckt dio_pad PAD A OE DS IE PU PD Y VDD VSS
rup PAD VDD 2
rclamp VDD VSS 1
rstage PAD nwell_base 4
rstrap_driver_vdd VDD vdd_stage 0.5
rstrap_driver_vss VSS vss_stage 0.25
rwell_pmos_base nwell_base vdd_stage 6
rwell_pmos_boost nwell_boost vdd_stage 10
rwell_nmos_base pwell_base vss_stage 10
rwell_nmos_boost pwell_boost vss_stage 10
xfinal PAD VSS vss_stage pwell_base sky130_fd_pr__nfet_g5v0d10v5
rcore_pad PAD core 1meg
rcore_vss core VSS 1meg
ry Y VSS 1meg
.ends
