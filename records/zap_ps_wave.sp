* zap_ps_wave: the rated TLP pad to ground, as a waveform table
.include $ROOT/benches/pad_under_test.inc

rfloat vdd 0 1g

* TLP, 76.5 V behind 50 ohm, 10 ns edges, 100 ns top
vtlp source 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp source pad 50

.control
* The 0.5 ns print step is the table's, while the 20 ps step limit keeps the
* run as fine as zap_ps, whose peaks this run must repeat.
save v(pad) v(vdd) v(core) v(xdut.xclamp.gate) i(vtlp)
tran 0.5n 150n 0 20p
if time[length(time) - 1] lt 150n
  quit 1
end

* figures from the full run
meas tran delivered avg i(vtlp) from=90n to=110n
meas tran supply_peak max v(vdd)
meas tran core_peak max v(core)
let current_a = -delivered
echo "current_a = $&current_a"
echo "supply_peak_v = $&supply_peak"
echo "core_peak_v = $&core_peak"

* table on the 0.5 ns grid
linearize v(pad) v(vdd) v(core) v(xdut.xclamp.gate)
let time_ns = time*1e9
let pad_v = v(pad)
let supply_v = v(vdd)
let core_v = v(core)
let gate_v = v(xdut.xclamp.gate)
set wr_singlescale
set wr_vecnames
wrdata wave.txt time_ns pad_v supply_v core_v gate_v
let rows = length(time)
echo "rows = $&rows"
.endc
.end
