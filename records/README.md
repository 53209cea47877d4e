# Transistor records

The datasheet's curves come from the Python model, and a few transistor points
at typical and at the worst corner are laid over each curve. `make records`
simulates those points on the whole cell, with the detector, the inverter and
the clamp unit extracted from their layouts exactly as in sign-off, and writes
small CSV tables under `build/records/`. It takes minutes, so it runs outside
CI, and its key figures are kept in `records/summary.csv`, which the target
regenerates and we commit.

The runs use the configuration `records/records.toml`, which includes the
lock's five corners (`signoff/corners.toml`) and carries the benches below,
with no rows. Each bench is run by
`signoff sim records/records.toml BENCH --corner CORNER`.

| Table | Bench | Corners | Columns |
|---|---|---|---|
| `tlp_iv.csv` | `tlp` | tt, ss_hot | corner, source_v, current_a, pad_v, supply_v, supply_peak_v, core_v |
| `tlp_max.csv` | `tlp` | tt, ss_hot | corner, max_current_a, source_v, supply_peak_v |
| `hbm_levels.csv` | `hbm` | every corner | corner, level_v, peak_a, supply_peak_v, gate_peak_v, within |
| `hbm_max.csv` | `hbm` | every corner | corner, max_level_v, peak_a, supply_peak_v, gate_peak_v |
| `fast_levels.csv` | `fast` | every corner | corner, source_v, current_a, supply_peak_ps_v, supply_peak_ds_v, within |
| `fast_max.csv` | `fast` | every corner | corner, max_current_a, source_v, supply_peak_ps_v, supply_peak_ds_v |
| `zap_ps_wave.csv` | `zap_ps_wave` | tt, ss_hot | corner, time_ns, pad_v, supply_v, core_v, gate_v |
| `hbm_ps_wave.csv` | `hbm_ps_wave` | tt, ss_cold | corner, time_ns, current_a, pad_v, supply_v, core_v, gate_v |
| `powered_wave.csv` | `powered_wave` | tt, ff_cold | corner, time_ns, pad_v, supply_v, core_v, gate_v, trig_v |
| `leak_temp.csv` | `leak_temp` | tt, ff_hot | corner, temp_c, supply_na, pad_na, pad_signed_na |
| `pad_cap.csv` | `pad_cap` | tt, ss_hot | corner, pad_v, added_pf |
| `noise.csv` | `noise` | tt, ss_hot | corner, freq_hz, core_nv_rthz |

## TLP

Every TLP run uses the pulse of `zap_ps`: 10 ns edges and a 100 ns top behind
50 ohm, pad positive and ground grounded, with the supply floating. Currents
and voltages are averages from 90 to 110 ns, except `supply_peak_v` (the
highest supply over the run, which is the specification's figure) and `core_v`
(the highest input gate voltage). `current_a` is the current delivered into
the pad.

`records/tlp.py` is a command bench, because it searches. It starts at 5 V and
multiplies the source voltage by 1.5 until the supply peak passes 4.0 V, which
gives the I-V points. It then halves the interval between the last two points
until their currents are within 1%, and reports the last point whose supply
peak is at or below 4.0 V as the largest TLP current. The sweep stops after 14
points and the search after 12 halvings, and either one fails rather than
report a figure that it did not reach. Each point is its own ngspice run of
about 8 s.

`zap_ps_wave` repeats the rated pulse (76.5 V) and writes its waveforms every
0.5 ns from 0 to 150 ns. It keeps the 20 ps step limit of `zap_ps`, so its
peaks equal those of `zap_ps`. `gate_v` is the clamp gate
(`xdut.xclamp.gate`).

## ESD levels

The three searches share `records/search.py`: the level rises by a fixed
ratio until a point leaves its limits, and the interval between the last two
points is then halved until their currents are within 1%. The best point
inside the limits is reported with every point of the sweep, and the points
that left the limits are kept in the tables with `within` set to `no`. A
search that cannot bracket the limits, or whose first point already lies
outside them, fails.

`records/hbm.py` runs `benches/hbm_ps.sp` with the tester's level changed,
from 2 kV up by 1.5 times, and keeps both the supply at 4.0 V and the input
gate at 4.5 V. The bench withholds its voltages below the standard's least
peak at 2 kV, so the search does not go below that level.
`records/fast.py` runs `benches/zap_fast.sp` (pad to ground and supply to
ground, 100 ps rise, 1.2 ns top) with its source voltage changed, from 40 V
up by 1.25 times, and keeps the higher of the two supplies at 4.0 V. Both run
at every corner, so the worst corner comes from the runs.

`hbm_ps_wave` and `powered_wave` are `benches/hbm_ps.sp` and
`benches/powered.sp` with a table's control block, like `zap_ps_wave`, at tt
and at the corner where the input gate comes closest to its limit. The HBM
table runs to 400 ns with a 20 ps step limit, which reads the turn-on spike
up to 1.4% below the bench's own 5 ps run of the first 3 ns.

## Leakage, capacitance and noise

`leak_temp` is the `leak` bench with the signed pad current added, and it is
swept with `--at temp=-20,0,27,50,85`, which sets the temperature of each run
and keeps the rest of the corner. `pad_signed_na` is positive for current that
flows from the pad into the cell.

`pad_cap` is the `pad_cap` bench with the pad's DC level stepped from 0 V to
the corner's supply in seven levels, one ngspice run for all. The bare input
device follows the pad level, because the input gate does.

`noise` drives the pad from a 0 ohm source at half supply and reads the output
density at the input gate from 1 Hz to 100 MHz, five points a decade. ngspice
refuses `.noise` under KLU, and the sign-off header chooses no solver, so the
deck sets `.options sparse` itself. The deck also measures the resistance seen
at the gate and prints sqrt(4kTR) at the run's temperature. `records/run.py`
fails the run when the density at 1 Hz is more than 2% away from it. Note that
the kit's res_generic_po makes no flicker noise in these runs, so the density
is flat from 1 Hz up to the corner set by the gate and diode capacitance.

## Running

`make records` runs the benches on three workers, and every `signoff sim` call
uses one core, so at most three ngspice runs are active at once. The corners
of one bench run in turn, because each call empties the bench's run folder
`build/signoff/records.sim.BENCH`. The `tlp` runs take about 2.5 minutes each and set the pace. `build/records/records.log` gets one line a call,
and a failed call says why and points to its output in `build/records/logs/`.
The target writes every table and the summary from the runs that passed,
writes `run failed` in the summary for the others, and then exits non-zero.

The summary has one line a figure and corner:

| Figure | From |
|---|---|
| `tlp_max_current` | largest TLP current with the supply peak at or below 4.0 V |
| `hbm_max_level`, `hbm_max_peak_current` | largest HBM level, and its peak current, with the supply at or below 4.0 V and the input gate at or below 4.5 V |
| `fast_max_current` | largest 1.2 ns pulse current with both supplies at or below 4.0 V |
| `rated_pulse_current` | current delivered by the rated 76.5 V pulse |
| `rated_pulse_supply_peak` | supply peak under the rated pulse |
| `supply_leakage_85c`, `pad_leakage_85c` | `leak_temp` at 85 C |
| `added_capacitance_half_supply` | `pad_cap` with the pad at half supply |
| `core_noise_1khz` | `noise` at 1 kHz |

The measurement code is tested on stand-in circuits with known answers by
`cd records && python3 -m pytest -q`.
