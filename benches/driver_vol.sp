* driver_vol: output_driver alone, PAD low sinking 8 mA with both legs on
xdut pad a oe ds vdd 0 vdd 0 vdd vdd 0 0 output_driver
vsupply vdd 0 {vdd}

* A low, OE and DS high
va a 0 0
voe oe 0 {vdd}
vds ds 0 {vdd}

* load current into the pad, ramped in once the driver has settled
iload 0 pad pwl(0 0 5n 0 8n 8m 30n 8m)

.control
save pad
tran 100p 30n

* level over the last 10 ns
meas tran low_8ma avg v(pad) from=20n to=30n
let vol_8ma_v = abs(low_8ma)
echo "vol_8ma_v = $&vol_8ma_v"
.endc
.end
