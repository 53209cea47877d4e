* leak_temp: supply and pad leakage, settled by transient, for a sweep in temperature
.include $ROOT/benches/pad_under_test.inc

* supply up in 1 us, pad at half supply through 10 kohm
vsupply vdd 0 pwl(0 0 1u {vdd})
vpad source 0 pwl(0 0 1u {vdd/2})
rpad source pad 10k

.control
* A failed operating point would silently become a transient one, so the
* cell is brought up by transient and the last 10 us are averaged.
tran 100n 60u
meas tran supply avg i(vsupply) from=50u to=60u
meas tran pad avg i(vpad) from=50u to=60u
let supply_na = abs(supply)*1e9
let pad_na = abs(pad)*1e9
echo "supply_na = $&supply_na"
echo "pad_na = $&pad_na"

* positive into the cell from the pad
let pad_signed_na = -pad*1e9
echo "pad_signed_na = $&pad_signed_na"
.endc
.end
