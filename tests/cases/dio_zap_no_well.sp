* stub dio_pad with no boost P-well port
.subckt dio_pad PAD A OE DS IE PU PD Y VDD VSS
rup PAD VDD 2
rclamp VDD VSS 1
rstage PAD nwell_base 4
rstrap_driver_vdd VDD vdd_stage 0.5
rstrap_driver_vss VSS vss_stage 0.25
rwell_pmos_base nwell_base vdd_stage 6
rwell_pmos_boost nwell_boost vdd_stage 10
rwell_nmos_base pwell_base vss_stage 10
xfinal PAD VSS vss_stage pwell_base sky130_fd_pr__nfet_g5v0d10v5
rcore_pad PAD core 1meg
rcore_vss core VSS 1meg
ry Y VSS 1meg
.ends
