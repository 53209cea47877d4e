* stub dio_pad whose PMOS-on state draws more current into the final stage
* PAD reaches VDD through 2 ohm and VDD reaches VSS through the clamp, 1 ohm,
* or 1.5 ohm with A high. The final stage takes 0.4 A from PAD, or 0.6 A with
* A high, through its 0.5 ohm VDD strap, and one thick-oxide device sees PAD
* against a gate at -1 V, or -5 V with A high. Under PS, with x = the stage's
* current and r the clamp, the pulse is I = (76.5 + 2x) / (52 + r):
*   off, nmos: I 1.458491 A, supply 1.458491 V, PAD 3.575472 V, share 27.4256 %, span 4.575472 V
*   pmos:      I 1.452336 A, supply 2.178505 V, PAD 3.883178 V, share 41.3127 %, span 8.883178 V
* CORE is half of PAD.
.subckt dio_pad PAD A OE DS IE PU PD Y VDD VSS
vshape shape 0 pwl(0 0 10n 1 110n 1 120n 0)
rup PAD VDD 2
bclamp VDD VSS i = v(VDD, VSS) / (v(A, VSS) > 0.5 ? 1.5 : 1)
bstage PAD vdd_stage i = v(shape) * (v(A, VSS) > 0.5 ? 0.6 : 0.4)
rstrap_driver_vdd VDD vdd_stage 0.5
rstrap_driver_vss VSS vss_stage 0.25
rwell_pmos_base nwell_base vdd_stage 10
rwell_pmos_boost nwell_boost vdd_stage 10
rwell_nmos_base pwell_base vss_stage 10
rwell_nmos_boost pwell_boost vss_stage 10
bgate gate 0 v = v(shape) * (v(A, VSS) > 0.5 ? -5 : -1)
xfinal PAD gate vss_stage pwell_base sky130_fd_pr__nfet_g5v0d10v5
rcore_pad PAD core 1meg
rcore_vss core VSS 1meg
ry Y VSS 1meg
.ends
