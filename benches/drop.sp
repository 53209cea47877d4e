* drop: one clamp unit at 150 mA, gate on drain
xdut drain drain return clamp_unit

* the unit's own strips, rails and contacts, which extraction leaves out: ten
* times the shares of rstrap_vdd and rstrap_vss in cells/ain_pad.spice that
* lie inside the unit (its metal and its cuts up to via2)
rstrips_drain vdd drain 0.626
rstrips_return return 0 0.574

* TLP-like pulse, 1510 V behind 10 kohm, 10 ns edges, 100 ns top: at least
* 150 mA whenever the unit stays under 10 V, and at most 151 mA
vtlp source 0 pwl(0 0 10n 1510 110n 1510 120n 0)
rtlp source sense 10k
vsense sense vdd 0

.control
save vdd vsense#branch
tran 50p 110n
meas tran delivered avg i(vsense) from=90n to=110n
meas tran drop avg v(vdd) from=90n to=110n
let current_a = delivered
echo "current_a = $&current_a"
if current_a ge 0.15
  echo "drop_v = $&drop"
end
.endc
.end
