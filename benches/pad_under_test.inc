* ain_pad with its input device, as the front end presents it to the pad
.include $ROOT/cells/rail_clamp.spice
.include $ROOT/cells/ain_pad.spice

xdut pad core vdd 0 ain_pad

* gate load only: drain, source and body on VDD
xinput vdd core vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=20 as=20 pd=41 ps=41

.include $ROOT/benches/kit_diodes.inc
