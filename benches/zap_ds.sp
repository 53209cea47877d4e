* zap_ds: 1.33 A TLP, supply positive, ground grounded
.include $ROOT/benches/pad_under_test.inc

rfloat pad 0 1g

* TLP, 76.5 V behind 50 ohm, 10 ns edges, 100 ns top
vtlp source 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp source vdd 50

.control
tran 20p 150n
meas tran delivered avg i(vtlp) from=90n to=110n
meas tran supply max v(vdd)
* turn-on: the first 2 ns of the edge, before the clamp has taken the current
meas tran edge max v(vdd) from=0 to=2n
* current into the supply is positive, so a reversed pulse gives no figure
let current_a = -delivered
echo "current_a = $&current_a"
if current_a ge 1.33
  echo "supply_peak_v = $&supply"
  echo "edge_peak_v = $&edge"
end
.endc
.end
