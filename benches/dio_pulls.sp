* dio_pulls: weak pull-up and pull-down as resistances, driver off
.include $ROOT/benches/dio_core.inc
xdut pad a oe ds ie pu pd y vdd 0 dio_pad

vsupply vdd 0 {vdd}
va a 0 0
voe oe 0 0
vds ds 0 0
vie ie 0 {vdd}

* core inverter on Y
xload y vdd 0 dio_core_load

* PU on with PAD held at 0 for 3 us, then PD on with PAD held at VDD
vpu pu 0 pwl(0 {vdd} 3u {vdd} 3.01u 0)
vpd pd 0 pwl(0 0 3u 0 3.01u {vdd})
vsource source 0 pwl(0 0 3u 0 3.01u {vdd})
rsource source pad 50

.include $ROOT/benches/dio_pad.inc

.control
save pad vdd vsource#branch
tran 10n 6u

* Each resistance is the voltage across the pull over the current it
* carries, with PAD read at the pin, after 2.5 us of settling.
let unmeasured = 0
let unmeasured_high = 1e9
let supply = unmeasured
let up_pad = unmeasured_high
let up_current = unmeasured
let down_pad = unmeasured_high
let down_current = unmeasured
meas tran supply avg v(vdd) from=2.5u to=3u
meas tran up_pad avg v(pad) from=2.5u to=3u
meas tran up_current avg i(vsource) from=2.5u to=3u
meas tran down_pad avg v(pad) from=5.5u to=6u
meas tran down_current avg i(vsource) from=5.5u to=6u

* The pull-up drives current out of PAD into the source and the pull-down
* draws it from the source, so each sign is checked before a figure, and so
* is PAD's level.
if supply gt 0
if abs(up_pad) lt 0.05*supply
if up_current gt 0
  let pull_up_kohm = (supply - up_pad)/up_current/1e3
  echo "pull_up_kohm = $&pull_up_kohm"
end
end
if abs(down_pad - supply) lt 0.05*supply
if down_current lt 0
  let pull_down_kohm = down_pad/abs(down_current)/1e3
  echo "pull_down_kohm = $&pull_down_kohm"
end
end
end
.endc
.end
