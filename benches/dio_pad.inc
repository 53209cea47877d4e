* dio_pad on the parent netlists it rests on, with the kit diode workarounds
.include $ROOT/cells/rail_clamp.spice
.include $ROOT/cells/ain_pad.spice
.include $ROOT/cells/dio_pad.spice
.include $ROOT/benches/kit_diodes.inc
