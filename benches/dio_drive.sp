* dio_drive: output levels at 2 mA and 8 mA, both drive strengths
.include $ROOT/benches/dio_core.inc

xdut pad a oe ds ie pu pd y vdd 0 dio_pad
xload y vdd 0 dio_core_load
vsupply vdd 0 {vdd}

* core inputs: enabled, A low then high, DS low then high within each
xbuffer_a a_core a vdd 0 dio_core_buffer
xbuffer_oe oe_core oe vdd 0 dio_core_buffer
xbuffer_ds ds_core ds vdd 0 dio_core_buffer
va a_core 0 pwl(0 0 83n 0 83.1n {vdd})
voe oe_core 0 {vdd}
vds ds_core 0 pwl(0 0 43n 0 43.1n {vdd} 83n {vdd} 83.1n 0 123n 0 123.1n {vdd})
vie ie 0 {vdd}
vpu pu 0 0
vpd pd 0 0

* load current into the pad, ramped to zero around every change of state
iload 0 pad pwl(0 0 5n 0 8n 2m 40n 2m 42n 0 45n 0 48n 8m 80n 8m 82n 0 85n 0 88n -2m 120n -2m 122n 0 125n 0 128n -8m 160n -8m)

.include $ROOT/benches/dio_pad.inc

.control
tran 100p 160n

* levels over the last 10 ns of each state
meas tran supply avg v(vdd) from=30n to=160n
meas tran low_2ma avg v(pad) from=30n to=40n
meas tran low_8ma avg v(pad) from=70n to=80n
meas tran high_2ma avg v(pad) from=110n to=120n
meas tran high_8ma avg v(pad) from=150n to=160n

let vol_2ma_v = abs(low_2ma)
let vol_8ma_v = abs(low_8ma)
let voh_drop_2ma_v = abs(supply - high_2ma)
let voh_drop_8ma_v = abs(supply - high_8ma)
echo "vol_2ma_v = $&vol_2ma_v"
echo "vol_8ma_v = $&vol_8ma_v"
echo "voh_drop_2ma_v = $&voh_drop_2ma_v"
echo "voh_drop_8ma_v = $&voh_drop_8ma_v"
.endc
.end
