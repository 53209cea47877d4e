* pin_to_pin: 1.33 A TLP from one ain_pad to another on shared rails
.include $ROOT/cells/rail_clamp.spice
.include $ROOT/cells/ain_pad.spice

* two pads of one chip, each with its input device
xdut1 pad1 core1 vdd vss ain_pad
xinput1 vdd core1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=20 as=20 pd=41 ps=41
xdut2 pad2 core2 vdd vss ain_pad
xinput2 vdd core2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=20 as=20 pd=41 ps=41

* both supplies on the tester
rfloat_vdd vdd 0 1g
rfloat_vss vss 0 1g

* TLP into pad1, 81.5 V behind 50 ohm, 10 ns edges, 100 ns top
* Two diodes and two wells put pad1 near 10.6 V at ss_hot, past the 10 V for
* which the 76.5 V of the other benches keeps 1.33 A, so this source has 15 V
* in hand (1.33 A x 50 ohm + 15 V).
vtlp source 0 pwl(0 0 10n 81.5 110n 81.5 120n 0)
rtlp source pad1 50
vtie pad2 0 0

.include $ROOT/benches/kit_diodes.inc

.control
* Both gates are taken against VSS, not ground, because VSS rides several
* volts above ground while cell 2's lower diode and its well return the pulse.
save v(core1) v(core2) v(vdd) v(vss) i(vtlp)

* rising edge
* The supply spikes 0.8 ns into the edge, before the clamps take the current,
* and 50 ps steps read that spike 2 % low. The edge alone runs at 20 ps and
* the whole pulse at 100 ps, which takes a third of the time of one 20 ps run.
tran 20p 20n
set edge = $curplot
let edge_end = time[length(time) - 1]
let supply = abs(v(vdd) - v(vss))
let gate_1 = v(core1) - v(vss)
let gate_2 = v(core2) - v(vss)
meas tran edge_supply max supply
meas tran edge_peak_1 max gate_1
meas tran edge_min_1 min gate_1
meas tran edge_peak_2 max gate_2
meas tran edge_min_2 min gate_2

* whole pulse
tran 100p 150n
if time[length(time) - 1] lt 150n
  quit 1
end
let edge_end = {$edge}.edge_end
if edge_end lt 20n
  quit 1
end
meas tran delivered avg i(vtlp) from=90n to=110n
let current_a = -delivered
let supply = abs(v(vdd) - v(vss))
let gate_1 = v(core1) - v(vss)
let gate_2 = v(core2) - v(vss)
meas tran whole_supply max supply
meas tran supply_plateau avg supply from=90n to=110n
meas tran whole_peak_1 max gate_1
meas tran whole_min_1 min gate_1
meas tran whole_peak_2 max gate_2
meas tran whole_min_2 min gate_2

* worse of the two runs, and of the two cells
* max and min fail when a measure found nothing, where an if would quietly
* pass the other value on.
let supply_peak = max({$edge}.edge_supply, whole_supply)
let gate_peak_1 = max({$edge}.edge_peak_1, whole_peak_1)
let gate_min_1 = min({$edge}.edge_min_1, whole_min_1)
let gate_peak_2 = max({$edge}.edge_peak_2, whole_peak_2)
let gate_min_2 = min({$edge}.edge_min_2, whole_min_2)
let gate_peak = max(gate_peak_1, gate_peak_2)
let gate_min = min(gate_min_1, gate_min_2)

echo "current_a = $&current_a"
if current_a ge 1.33
  echo "supply_peak_v = $&supply_peak"
  echo "supply_plateau_v = $&supply_plateau"
  echo "gate_peak_v = $&gate_peak"
  echo "gate_min_v = $&gate_min"
  echo "gate_peak_v_1 = $&gate_peak_1"
  echo "gate_min_v_1 = $&gate_min_1"
  echo "gate_peak_v_2 = $&gate_peak_2"
  echo "gate_min_v_2 = $&gate_min_2"
end
.endc
.end
