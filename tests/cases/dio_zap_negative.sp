* stub dio_pad under a negative pulse: the final stage carries 0.4 A with it
* PAD reaches VDD through 2 ohm, VDD reaches VSS through 1 ohm, and the final
* stage passes 0.4 A from its 0.5 ohm VDD strap out of PAD. One thick-oxide
* device sees PAD against a gate at +1 V. Under NS the pulse delivers
* 1.458491 A out of PAD, the supply is -1.458491 V, PAD -3.575472 V, CORE
* -1.787736 V, the share 27.4256 % and the span 4.575472 V.
.subckt dio_pad PAD A OE DS IE PU PD Y VDD VSS
vshape shape 0 pwl(0 0 10n -1 110n -1 120n 0)
rup PAD VDD 2
rclamp VDD VSS 1
bstage PAD vdd_stage i = v(shape) * 0.4
rstrap_driver_vdd VDD vdd_stage 0.5
rstrap_driver_vss VSS vss_stage 0.25
rwell_pmos_base nwell_base vdd_stage 10
rwell_pmos_boost nwell_boost vdd_stage 10
rwell_nmos_base pwell_base vss_stage 10
rwell_nmos_boost pwell_boost vss_stage 10
bgate gate 0 v = v(shape) * -1
xfinal PAD gate vss_stage pwell_base sky130_fd_pr__nfet_g5v0d10v5
rcore_pad PAD core 1meg
rcore_vss core VSS 1meg
ry Y VSS 1meg
.ends
