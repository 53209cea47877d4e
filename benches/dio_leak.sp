* dio_leak: pad and supply leakage, driver off and no pull, PAD at 0 and at VDD
.include $ROOT/benches/dio_core.inc
xdut pad a oe ds ie pu pd y vdd 0 dio_pad

* supply up in 1 us, PAD at 0 until 30 us, then at the supply
vsupply vdd 0 pwl(0 0 1u {vdd})
va a 0 0
voe oe 0 0
vds ds 0 0
vie ie 0 pwl(0 0 1u {vdd})
vpu pu 0 0
vpd pd 0 0

* core inverter on Y, fed apart so that its own leakage stays out of the
* pad's supply current
vcore core_vdd 0 pwl(0 0 1u {vdd})
xload y core_vdd 0 dio_core_load

vsource source 0 pwl(0 0 30u 0 31u {vdd})
rsource source pad 50

.include $ROOT/benches/dio_pad.inc

.control
save pad vdd vsupply#branch vsource#branch
tran 100n 60u

* Settled by transient, because a failed operating point would silently
* become a transient one. Each state is averaged over its last 10 us, and
* each row takes the larger of the two states.
let unmeasured = -1
let unmeasured_high = 1e9
let supply_low = unmeasured_high
let supply_high = unmeasured_high
let pad_low = unmeasured_high
let pad_high = unmeasured_high
let level_low = unmeasured_high
let level_high = unmeasured
let rail_low = unmeasured
let rail_high = unmeasured
meas tran level_low avg v(pad) from=20u to=30u
meas tran level_high avg v(pad) from=50u to=60u
meas tran rail_low avg v(vdd) from=20u to=30u
meas tran rail_high avg v(vdd) from=50u to=60u
meas tran supply_low avg i(vsupply) from=20u to=30u
meas tran supply_high avg i(vsupply) from=50u to=60u
meas tran pad_low avg i(vsource) from=20u to=30u
meas tran pad_high avg i(vsource) from=50u to=60u

if rail_low gt 0
if rail_high gt 0
if abs(level_low) lt 0.01*rail_low
if abs(level_high - rail_high) lt 0.01*rail_high
if abs(supply_low) lt 1
if abs(supply_high) lt 1
if abs(pad_low) lt 1
if abs(pad_high) lt 1
  let pad_na = abs(pad_low)*1e9
  if abs(pad_high)*1e9 gt pad_na
    let pad_na = abs(pad_high)*1e9
  end
  let supply_na = abs(supply_low)*1e9
  if abs(supply_high)*1e9 gt supply_na
    let supply_na = abs(supply_high)*1e9
  end
  echo "pad_na = $&pad_na"
  echo "supply_na = $&supply_na"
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
