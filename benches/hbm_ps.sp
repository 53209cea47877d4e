* hbm_ps: 2 kV HBM, pad positive, ground grounded
.include $ROOT/benches/pad_under_test.inc
.include $ROOT/benches/hbm_tester.inc

rfloat vdd 0 1g

xtester zap 0 hbm_tester level=2k
* ammeter at the stressed pin
vpin zap pad 0

.control
* turn-on
* Until the clamp turns on, 0.3 to 0.4 ns after the relay closes, the
* tester's current charges the supply at about 15 V/ns, and at ss_cold and
* ff_cold that spike is the supply's peak. The first 3 ns are run on their own
* at 5 ps, because 20 ps reads the spike 1.4 % low. The whole discharge then
* runs to 2 us, 13 times the decay of 150 ns, with steps of up to 1 ns.
tran 5p 3n
set edge = $curplot
let edge_end = time[length(time) - 1]
meas tran edge_supply max v(vdd)
meas tran edge_gate max v(core)

* whole discharge
tran 1n 2u
let whole_end = time[length(time) - 1]
meas tran delivered max i(vpin)
meas tran supply max v(vdd)
meas tran gate max v(core)

* worse of the two runs
* The edge run's results stay in its own plot, so they are fetched by name.
let edge_supply = {$edge}.edge_supply
let edge_gate = {$edge}.edge_gate
if edge_supply gt supply
  let supply = edge_supply
end
if edge_gate gt gate
  let gate = edge_gate
end

* no figure from a run cut short or a pulse of the wrong sign
let edge_end = {$edge}.edge_end
if edge_end ge 3n and whole_end ge 2u and delivered gt 0
  let peak_a = abs(delivered)
  echo "peak_a = $&peak_a"
  if peak_a ge 1.20
    echo "supply_peak_v = $&supply"
    echo "gate_peak_v = $&gate"
  end
end
.endc
.end
