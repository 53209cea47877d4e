* stub dio_pad whose NMOS-on state draws more current into the final stage
* PAD reaches VDD through 2 ohm and VDD reaches VSS through the clamp, 1 ohm,
* or 3 ohm with OE high and A low. The final stage takes 0.4 A from PAD, or
* 0.6 A in that state, through its 0.25 ohm VSS strap, and one thick-oxide
* device sees PAD against a gate at -1 V, or -5 V in that state. Under PS,
* with x = the stage's current and r the clamp, the pulse is
* I = (76.5 + (r + 2) x) / (52 + r):
*   off, pmos: I 1.466038 A, supply 1.066038 V, PAD 3.198113 V, share 27.2844 %, span 4.198113 V
*   nmos:      I 1.445455 A, supply 2.536364 V, PAD 4.227273 V, share 41.5094 %, span 9.227273 V
* CORE is half of PAD.
.subckt dio_pad PAD A OE DS IE PU PD Y VDD VSS
vshape shape 0 pwl(0 0 10n 1 110n 1 120n 0)
rup PAD VDD 2
bclamp VDD VSS i = v(VDD, VSS) / (v(OE, VSS) > 0.5 && v(A, VSS) < 0.5 ? 3 : 1)
bstage PAD vss_stage i = v(shape) * (v(OE, VSS) > 0.5 && v(A, VSS) < 0.5 ? 0.6 : 0.4)
rstrap_driver_vdd VDD vdd_stage 0.5
rstrap_driver_vss VSS vss_stage 0.25
rwell_pmos_base nwell_base vdd_stage 10
rwell_pmos_boost nwell_boost vdd_stage 10
rwell_nmos_base pwell_base vss_stage 10
rwell_nmos_boost pwell_boost vss_stage 10
bgate gate 0 v = v(shape) * (v(OE, VSS) > 0.5 && v(A, VSS) < 0.5 ? -5 : -1)
xfinal PAD gate vss_stage pwell_base sky130_fd_pr__nfet_g5v0d10v5
rcore_pad PAD core 1meg
rcore_vss core VSS 1meg
ry Y VSS 1meg
.ends
