* dio_receive: PAD to Y delay, PAD driven from 50 ohm with 1 ns edges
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

* 10 ns low, 1 ns up, 14 ns high, 1 ns down, 14 ns low
vsource source 0 pwl(0 0 10n 0 11n {vdd} 25n {vdd} 26n 0)
rsource source pad 50

.include $ROOT/benches/dio_pad.inc

.control
save pad y vdd
tran 10p 40n 0 50p

* Each delay runs from PAD's own 50 % point to Y's, and the row takes the
* slower edge.
let unmeasured = -1
let unmeasured_high = 1e9
let supply = unmeasured
let y_start = unmeasured_high
let y_top = unmeasured
let y_end = unmeasured_high
let pad_up = unmeasured
let pad_down = unmeasured
let y_up = unmeasured
let y_down = unmeasured
meas tran supply avg v(vdd) from=5n to=10n
meas tran y_start avg v(y) from=5n to=10n
meas tran y_top avg v(y) from=20n to=25n
meas tran y_end avg v(y) from=35n to=40n
let half = supply/2
meas tran pad_up when v(pad)=$&half rise=1 from=10n to=25n
meas tran y_up when v(y)=$&half rise=1 from=10n to=25n
meas tran pad_down when v(pad)=$&half fall=1 from=25n to=40n
meas tran y_down when v(y)=$&half fall=1 from=25n to=40n

if supply gt 0
if y_start lt 0.1*supply
if y_top gt 0.9*supply
if y_end lt 0.1*supply
if pad_up gt 0
if y_up gt pad_up
if pad_down gt 0
if y_down gt pad_down
  let rise_ns = (y_up - pad_up)*1e9
  let fall_ns = (y_down - pad_down)*1e9
  let delay_ns = rise_ns
  if fall_ns gt delay_ns
    let delay_ns = fall_ns
  end
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "delay_ns = $&delay_ns"
end
end
end
end
end
end
end
end
.endc
.end
