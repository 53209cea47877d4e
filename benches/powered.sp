* powered: 1.33 A TLP pad positive to ground on a cell running from its supply
.include $ROOT/benches/pad_under_test.inc
.include $ROOT/benches/regulator.inc

* supply: regulator, board path and decoupling
xsupply regulated 0 regulator vset={vdd}
rboard regulated board 1
lboard board vdd 10n
cdecouple vdd 0 1n
iload vdd 0 1m

* TLP from 20 ns, 76.5 V behind 50 ohm, 10 ns edges, 100 ns top
vtlp source 0 pwl(0 0 20n 0 30n 76.5 130n 76.5 140n 0)
rtlp source pad 50

.control
tran 20p 170n

* TRIG against VDD as the pulse starts
* A failed operating point silently becomes a transient one, which can leave
* TRIG short of the supply. Every row figure is withheld above 5 mV.
meas tran supply_start find v(vdd) at=20n
meas tran trig_start find v(xdut.xclamp.trig) at=20n
let trig_lag_mv = abs(supply_start - trig_start)*1e3
echo "trig_lag_mv = $&trig_lag_mv"

* pulse figures
meas tran delivered avg i(vtlp) from=110n to=130n
meas tran supply max v(vdd) from=20n to=170n
meas tran gate max v(core) from=20n to=170n
meas tran plateau avg v(vdd) from=110n to=130n

* clamp current from the drop across the VDD strap lump of ain_pad
let strap_ohm = @r.xdut.rstrap_vdd[resistance]
let strap_a = (v(vdd) - v(xdut.vdd_clamp))/strap_ohm
meas tran clamp avg strap_a from=110n to=130n

* current into the pad is positive, so a reversed pulse gives no figure
let current_a = -delivered
echo "current_a = $&current_a"
if trig_lag_mv le 5
if current_a ge 1.33
  echo "supply_peak_v = $&supply"
  echo "gate_peak_v = $&gate"
  echo "supply_plateau_v = $&plateau"
  echo "clamp_a = $&clamp"
end
end
.endc
.end
