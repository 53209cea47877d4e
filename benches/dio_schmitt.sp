* dio_schmitt: receiver thresholds, PAD ramped slowly from 50 ohm
.include $ROOT/benches/dio_core.inc
xdut pad a oe ds ie pu pd y vdd 0 dio_pad

vsupply vdd 0 {vdd}
va a 0 0
voe oe 0 0
vds ds 0 0
vie ie 0 {vdd}
vpu pu 0 0
vpd pd 0 0

* core inverter on Y
xload y vdd 0 dio_core_load

* 1 us low, 10 us up, 1 us high, 10 us down
* Close to its threshold the Schmitt regenerates slowly, so Y lags PAD and
* each threshold reads slightly outside its static value. At ss_cold these
* ramps give thresholds within 3 mV of ramps twice as slow.
vsource source 0 pwl(0 0 1u 0 11u {vdd} 12u {vdd} 22u 0)
rsource source pad 50

.include $ROOT/benches/dio_pad.inc

.control
save pad y vdd
tran 10n 22u 0 10n

* Thresholds are read on PAD where Y crosses half the supply, the rising one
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
meas tran rising find v(pad) when v(y)=$&half rise=1 from=1u to=11u
meas tran falling find v(pad) when v(y)=$&half fall=1 from=12u to=22u

if supply gt 0
if y_start lt 0.1*supply
if y_top gt 0.9*supply
if rising gt 0
if falling gt 0
if rising lt supply
if falling lt supply
  let rising_fraction = rising/supply
  let falling_fraction = falling/supply
  let hysteresis_v = rising - falling
  echo "rising_fraction = $&rising_fraction"
  echo "falling_fraction = $&falling_fraction"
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
