* step: clamp current under a 0.2 V supply step with 10 ns edges
.include $ROOT/cells/rail_clamp.spice
.include $ROOT/cells/ain_pad.spice

xdut pad core vdd 0 ain_pad
xinput vdd core vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=20 as=20 pd=41 ps=41
rfloat pad 0 1g

* vdd - 0.2 V to vdd at 2 us and back at 5 us, through 1 ohm
vsupply source 0 pwl(0 {vdd-0.2} 2u {vdd-0.2} 2.01u {vdd} 5u {vdd} 5.01u {vdd-0.2})
rsupply source vdd 1

.control
set duts = ( xdut )
.endc
.include $ROOT/benches/kit_diodes.inc

.control
tran 1n 8u
* the first microsecond only settles the operating point
let drawn_a = abs(i(vsupply))
meas tran drawn max drawn_a from=1u to=8u
let peak_ma = drawn*1e3
echo "peak_ma = $&peak_ma"
.endc
.end
