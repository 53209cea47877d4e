* receiver_hysteresis: Schmitt thresholds of the receiver alone, CORE ramped slowly through 1 kohm
.include $ROOT/benches/dio_core.inc
xdut core ie pu pd y vdd 0 input_receiver

vsupply vdd 0 {vdd}
vie ie 0 {vdd}
vpu pu 0 0
vpd pd 0 0

* core inverter on Y
xload y vdd 0 dio_core_load

* 1 us low, 10 us up, 1 us high, 10 us down, through the guard's 1 kohm
vsource source 0 pwl(0 0 1u 0 11u {vdd} 12u {vdd} 22u 0)
rsource source core 1k

.control
save core y vdd
tran 10n 22u 0 10n

* Thresholds are read on CORE where Y crosses half the supply, the rising one
* on the up ramp and the falling one on the down ramp.
let unmeasured = -1
let unmeasured_high = 1e9
let supply = unmeasured
let y_start = unmeasured_high
let y_top = unmeasured
let rising = unmeasured
let falling = unmeasured
meas tran supply avg v(vdd) from=0.5u to=1u
meas tran y_start avg v(y) from=0.5u to=1u
meas tran y_top avg v(y) from=11u to=12u
let half = supply/2
meas tran rising find v(core) when v(y)=$&half rise=1 from=1u to=11u
meas tran falling find v(core) when v(y)=$&half fall=1 from=12u to=22u

if supply gt 0
if y_start lt 0.1*supply
if y_top gt 0.9*supply
if rising gt 0
if falling gt 0
if rising lt supply
if falling lt supply
  let rising_v = rising
  let falling_v = falling
  let hysteresis_v = rising - falling
  echo "rising_v = $&rising_v"
  echo "falling_v = $&falling_v"
  echo "hysteresis_v = $&hysteresis_v"
end
end
end
end
end
end
end
.endc
.end
