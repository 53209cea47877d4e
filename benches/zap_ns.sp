* zap_ns: 1.33 A TLP, pad negative, ground grounded
.include $ROOT/benches/pad_under_test.inc

rfloat vdd 0 1g

* TLP, -76.5 V behind 50 ohm, 10 ns edges, 100 ns top
vtlp source 0 pwl(0 0 10n -76.5 110n -76.5 120n 0)
rtlp source pad 50

.control
tran 20p 150n
meas tran delivered avg i(vtlp) from=90n to=110n
meas tran gate min v(core)
* current out of the pad is positive, so a reversed pulse gives no figure
let current_a = delivered
echo "current_a = $&current_a"
if current_a ge 1.33
  echo "gate_min_v = $&gate"
end
.endc
.end
