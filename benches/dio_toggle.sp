* dio_toggle: clamp current while the pad toggles 15 pF at 25 MHz from the powered-mode supply
.include $ROOT/benches/dio_core.inc
.include $ROOT/benches/dio_pad.inc
.include $ROOT/benches/regulator.inc

xdut pad a oe ds ie pu pd y vdd 0 dio_pad
cload pad 0 15p

* supply: regulator, board path and decoupling, as in the powered zap
xsupply regulated 0 regulator vset={vdd}
rboard regulated board 1
lboard board vdd 10n
cdecouple vdd 0 1n
iload vdd 0 1m

* full drive, A at 25 MHz from 100 ns through a core buffer
va a_source 0 pulse(0 {vdd} 100n 0.2n 0.2n 19.8n 40n)
xbuffer_a a_source a vdd 0 dio_core_buffer
voe oe vdd 0
vds ds vdd 0
vie ie vdd 0
vpu pu 0 0
vpd pd 0 0

* core inverter on Y
xload y vdd 0 dio_core_load

.control
tran 0.5n 500n
if time[length(time) - 1] lt 499n
  quit 1
end

* TRIG against VDD before the toggling starts
* A failed operating point silently becomes a transient one, which can leave
* TRIG short of the supply. The figures are withheld above 5 mV.
meas tran supply_start find v(vdd) at=100n
meas tran trig_start find v(xdut.xprotect.xclamp.trig) at=100n
let trig_lag_mv = abs(supply_start - trig_start)*1e3
echo "trig_lag_mv = $&trig_lag_mv"

* clamp current from the drop across the VDD strap lump of ain_pad, over the
* ten cycles from 100 ns
let strap_ohm = @r.xdut.xprotect.rstrap_vdd[resistance]
let clamp_a = abs(v(vdd) - v(xdut.xprotect.vdd_clamp))/strap_ohm
meas tran clamp max clamp_a from=100n to=500n
meas tran lowest min v(vdd) from=100n to=500n
meas tran highest max v(vdd) from=100n to=500n
meas tran toggles avg v(pad) from=100n to=500n
let clamp_ma = clamp*1e3
let droop_mv = (supply_start - lowest)*1e3
let overshoot_mv = (highest - supply_start)*1e3
* the pad must really toggle: its mean near half the supply
let pad_mean_share = toggles/supply_start
echo "pad_mean_share = $&pad_mean_share"
if trig_lag_mv le 5
if pad_mean_share gt 0.4
if pad_mean_share lt 0.6
  echo "clamp_ma = $&clamp_ma"
  echo "droop_mv = $&droop_mv"
  echo "overshoot_mv = $&overshoot_mv"
end
end
end
.endc
.end
