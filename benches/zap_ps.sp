* zap_ps: 1.33 A TLP, pad positive, ground grounded
.include $ROOT/cells/rail_clamp.spice
.include $ROOT/cells/ain_pad.spice

xdut pad core vdd 0 ain_pad
xinput vdd core vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=20 as=20 pd=41 ps=41
rfloat vdd 0 1g

* TLP, 76.5 V behind 50 ohm, 10 ns edges, 100 ns top
vtlp source 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp source pad 50

.control
set duts = ( xdut )
.endc
.include $ROOT/benches/kit_diodes.inc

.control
tran 20p 150n
meas tran delivered avg i(vtlp) from=90n to=110n
meas tran supply max v(vdd)
meas tran gate max v(core)
let current_a = abs(delivered)
echo "current_a = $&current_a"
if current_a ge 1.33
  echo "supply_peak_v = $&supply"
  echo "gate_peak_v = $&gate"
end
.endc
.end
