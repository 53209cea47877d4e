* dio_enable: OE to PAD enable and disable, DS high, three-state test load
.include $ROOT/benches/dio_core.inc

xdut pad a oe ds ie pu pd y vdd 0 dio_pad
xload y vdd 0 dio_core_load
vsupply vdd 0 {vdd}

* three-state test load: 15 pF, and 1 kohm to the rail opposite the driven level
cpad pad 0 15p
rload pad rail 1k
vrail rail 0 0

* OE up at 1 ns and down at 8 ns; A high for the first run, low for the second
xbuffer_a a_core a vdd 0 dio_core_buffer
xbuffer_oe oe_core oe vdd 0 dio_core_buffer
xbuffer_ds ds_core ds vdd 0 dio_core_buffer
va a_core 0 {vdd}
voe oe_core 0 pwl(0 0 1n 0 1.1n {vdd} 8n {vdd} 8.1n 0)
vds ds_core 0 {vdd}
vie ie 0 {vdd}
vpu pu 0 0
vpd pd 0 0

.include $ROOT/benches/dio_pad.inc

.control
save vdd oe pad

* PAD driven high against the load to VSS
tran 20p 12n
meas tran supply_high avg v(vdd) from=0 to=12n
let half = supply_high/2
meas tran enable_high trig v(oe) val=$&half rise=1 targ v(pad) val=$&half rise=1
meas tran off_high when v(oe)=$&half fall=1
meas tran level_high find v(pad) at=$&off_high
let moved = level_high - supply_high/10
meas tran disable_high trig v(oe) val=$&half fall=1 targ v(pad) val=$&moved fall=1 td=$&off_high
let enable_high_ns = enable_high*1e9
let disable_high_ns = disable_high*1e9
echo "enable_high_ns = $&enable_high_ns"
* a disable time counts only from a level that the driver had reached
if level_high > supply_high/2
  echo "disable_high_ns = $&disable_high_ns"
end

* PAD driven low against the load to VDD, from a settled start of its own
alter vrail dc = $&supply_high
alter va dc = 0
tran 20p 12n
meas tran supply_low avg v(vdd) from=0 to=12n
let half = supply_low/2
meas tran enable_low trig v(oe) val=$&half rise=1 targ v(pad) val=$&half fall=1
meas tran off_low when v(oe)=$&half fall=1
meas tran level_low find v(pad) at=$&off_low
let moved = level_low + supply_low/10
meas tran disable_low trig v(oe) val=$&half fall=1 targ v(pad) val=$&moved rise=1 td=$&off_low
let enable_low_ns = enable_low*1e9
let disable_low_ns = disable_low*1e9
echo "enable_low_ns = $&enable_low_ns"
if level_low < supply_low/2
  echo "disable_low_ns = $&disable_low_ns"
end
.endc
.end
