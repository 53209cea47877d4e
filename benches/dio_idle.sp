* dio_idle: supply current with IE low and PAD held at half the supply
.include $ROOT/benches/dio_core.inc
xdut pad a oe ds ie pu pd y vdd 0 dio_pad

* supply and PAD up together in 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})
va a 0 0
voe oe 0 0
vds ds 0 0
vie ie 0 0
vpu pu 0 0
vpd pd 0 0

* core inverter on Y, fed apart so that its own leakage stays out of the
* pad's supply current
vcore core_vdd 0 pwl(0 0 1u {vdd})
xload y core_vdd 0 dio_core_load

vsource source 0 pwl(0 0 1u {vdd/2})
rsource source pad 50

.include $ROOT/benches/dio_pad.inc

.control
save pad y vdd vsupply#branch
tran 100n 30u

* The cell is brought up by transient, because a failed operating point
* would silently become a transient one, and the last 10 us are averaged.
let unmeasured = -1
let unmeasured_high = 1e9
let supply = unmeasured
let pad_level = unmeasured
let y_level = unmeasured_high
let drawn = unmeasured_high
meas tran supply avg v(vdd) from=20u to=30u
meas tran pad_level avg v(pad) from=20u to=30u
meas tran y_level avg v(y) from=20u to=30u
meas tran drawn avg i(vsupply) from=20u to=30u

* no figure unless PAD sat at mid-rail and Y was held low
if supply gt 0
if abs(pad_level - supply/2) lt 0.05*supply
if y_level lt 0.1*supply
if abs(drawn) lt 1
  let idle_ua = abs(drawn)*1e6
  echo "idle_ua = $&idle_ua"
end
end
end
end
.endc
.end
