* dio_delay: A to PAD into 15 pF, both edges, DS high then low
.include $ROOT/benches/dio_core.inc

xdut pad a oe ds ie pu pd y vdd 0 dio_pad
xload y vdd 0 dio_core_load
vsupply vdd 0 {vdd}
cpad pad 0 15p

* DS high for the edges at 2 and 12 ns, low for those at 22 and 37 ns
xbuffer_a a_core a vdd 0 dio_core_buffer
xbuffer_oe oe_core oe vdd 0 dio_core_buffer
xbuffer_ds ds_core ds vdd 0 dio_core_buffer
va a_core 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 37n {vdd} 37.1n 0)
voe oe_core 0 {vdd}
vds ds_core 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vie ie 0 {vdd}
vpu pu 0 0
vpd pd 0 0

.include $ROOT/benches/dio_pad.inc

.control
save vdd a pad
tran 20p 52n

meas tran supply avg v(vdd) from=0 to=52n
let half = supply/2

* 50 % of A to 50 % of PAD, each edge in its own window
meas tran fast_rise trig v(a) val=$&half rise=1 td=0 targ v(pad) val=$&half rise=1 td=0
meas tran fast_fall trig v(a) val=$&half fall=1 td=10n targ v(pad) val=$&half fall=1 td=10n
meas tran slow_rise trig v(a) val=$&half rise=1 td=20n targ v(pad) val=$&half rise=1 td=20n
meas tran slow_fall trig v(a) val=$&half fall=1 td=35n targ v(pad) val=$&half fall=1 td=35n

let delay_fast_rise_ns = fast_rise*1e9
let delay_fast_fall_ns = fast_fall*1e9
let delay_slow_rise_ns = slow_rise*1e9
let delay_slow_fall_ns = slow_fall*1e9
echo "delay_fast_rise_ns = $&delay_fast_rise_ns"
echo "delay_fast_fall_ns = $&delay_fast_fall_ns"
echo "delay_slow_rise_ns = $&delay_slow_rise_ns"
echo "delay_slow_fall_ns = $&delay_slow_fall_ns"
.endc
.end
