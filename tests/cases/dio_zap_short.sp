* stub dio_pad with a 10 ohm clamp, so the pulse delivers only 1.246774 A
.subckt dio_pad PAD A OE DS IE PU PD Y VDD VSS
vshape shape 0 pwl(0 0 10n 1 110n 1 120n 0)
rup PAD VDD 2
rclamp VDD VSS 10
bstage PAD vdd_stage i = v(shape) * 0.4
rstrap_driver_vdd VDD vdd_stage 0.5
rstrap_driver_vss VSS vss_stage 0.25
rwell_pmos_base nwell_base vdd_stage 10
rwell_pmos_boost nwell_boost vdd_stage 10
rwell_nmos_base pwell_base vss_stage 10
rwell_nmos_boost pwell_boost vss_stage 10
xfinal PAD VSS vss_stage pwell_base sky130_fd_pr__nfet_g5v0d10v5
rcore_pad PAD core 1meg
rcore_vss core VSS 1meg
ry Y VSS 1meg
.ends
