* powerup: clamp current during a 20 us supply ramp to 1.98 V
.include $ROOT/cells/rail_clamp.spice
.include $ROOT/cells/ain_pad.spice

xdut pad core vdd 0 ain_pad
xinput vdd core vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=20 as=20 pd=41 ps=41
rfloat pad 0 1g

* 0 to 1.98 V in 20 us through 1 ohm, at every corner
vsupply source 0 pwl(0 0 20u 1.98)
rsupply source vdd 1

.control
set duts = ( xdut )
.endc
.include $ROOT/benches/kit_diodes.inc

.control
tran 10n 30u
let drawn_a = abs(i(vsupply))
meas tran drawn max drawn_a
let peak_ma = drawn*1e3
echo "peak_ma = $&peak_ma"
.endc
.end
