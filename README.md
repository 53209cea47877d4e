# ain_pad

`ain_pad` is an ESD-protected analog input pad cell for a SKY130 wearable
biopotential chip. It carries a 1.33 A, 100 ns transmission-line pulse (TLP,
10 ns rise, 50 ohm source) without taking the protected supply above 4.0 V,
and leaks well under 1 nA into a high-impedance electrode. Every pad carries
its own rail clamp, so the protection does not depend on where the pad sits
on the ring.

The kit models no snapback, so the rail clamp is an RC-triggered nfet_01v8
array that carries the whole pulse through its channel. The primary diodes
steer the pulse to the rails, the series resistor and the small secondary
diodes hold the input gate within a diode drop of the rails, and the clamp
keeps the supply low.

```
 PAD ──┬──────────────── R_ser (res_generic_po) ──┬── CORE ──> input gate
       │                                          │
   D_up (pd2nw_05v5) to VDD               d_up / d_dn (small 5 V diodes)
   D_dn (pw2nd_05v5) from VSS                     │
       │                                          │
 VDD ──┴── R_rail_vdd ──┬─────────┬───────────────┴──────────────┐
                        │     R_det (res_high_po)                 │
                        │         ├── TRIG ──▷o── GATE ──┤ clamp_unit x 10
                        │     C_det (cap_mim_m3_1)                │
 VSS ──┬── R_rail_vss ──┴─────────┴──────────────────────────────┘
```

## Results

The datasheet, `doc/datasheet.rst`, gives every row with its minimum,
typical and maximum over the corners, the six stress modes, the protection
capacity, the model at each corner and the main curves. The table below is
its summary. The detector, the inverter and the clamp unit are drawn, and every row is
simulated on their extracted netlists (capacitance only), with the primary
diodes, the guard and the rails between blocks as schematic with estimated
wire loads. The columns come from `make corners` on the extracted core and
`make corners VIEW=schematic` on the schematic, which run `signoff sim` on
every bench at every corner. `signoff run signoff/ain_pad.toml` judged the
same extracted netlists and met every row. The corners are
those of the lock: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V,
-20 C), ff_hot (1.98 V, 85 C) and ff_cold (1.98 V, -20 C).

| Row | Limit | tt, extracted | Worst, extracted | Worst, schematic | Sign-off |
|---|---|---|---|---|---|
| Supply, TLP pad to ground (`zap_ps`) | at most 4.0 V | 2.08 V | 2.27 V, ss_hot | 2.27 V, ss_hot | met |
| Supply, TLP supply to ground (`zap_ds`) | at most 4.0 V | 2.13 V | 2.34 V, ss_hot | 2.34 V, ss_hot | met |
| Input gate, positive TLP (`zap_ps`) | at most 4.5 V | 2.93 V | 2.99 V, ss_cold | 2.99 V, ss_cold | met |
| Input gate, negative TLP (`zap_ns`) | at least -1.5 V | -0.86 V | -0.91 V, ff_cold | -0.91 V, ff_cold | met |
| Clamp hold time (`hold`) | at least 300 ns | 1674 ns | 1227 ns, ff_cold | 1164 ns, ff_cold | met |
| Clamp hold time, 10 mismatch samples | at least 300 ns | | 1220 ns, ff_cold | 1156 ns, ff_cold | met |
| Clamp current, power-up ramp (`powerup`) | at most 5 mA | 0.93 uA | 1.07 uA, ss_cold | 0.90 uA, ss_cold | met |
| Clamp current, 0.2 V step (`step`) | at most 5 mA | 68 uA | 73 uA, ss_hot | 54 uA, ss_hot | met |
| Supply leakage, 1.8 V, 27 C, tt (`leak`) | at most 200 nA | 1.41 nA | | 1.38 nA | met |
| Supply leakage, 1.98 V, 85 C, ff (`leak`) | at most 20 uA | | 92.7 nA, ff_hot | 92.2 nA, ff_hot | met |
| Pad leakage, 1.98 V, 85 C (`leak`) | at most 1 nA | 0.18 nA | 0.18 nA, every corner | 0.18 nA | met |
| Worst supply over six modes (`modes`) | at most 4.0 V | 2.13 V | 2.34 V, ss_hot | 2.34 V, ss_hot | met |
| Model against transistors (`model`, every corner in the datasheet) | at most 10 % | 0.06 % | 0.26 %, ss_cold (`make model`) | | met |
| Supply, 1.2 ns TLP (`zap_fast`, stretch) | at most 5.0 V | 3.68 V | 3.88 V, ss_hot | 3.78 V, ss_hot | printed |
| Added pad capacitance (`pad_cap`, stretch) | at most 1.5 pF | 0.90 pF | 1.04 pF, ss_hot | 1.04 pF, ss_hot | printed |
| Largest TLP current at a 4.0 V supply (`make records`, datasheet) | | 3.79 A | 3.56 A, ff_hot | | recorded |

Each drawn block has its own row in its own configuration, loaded by its
next stage, from `signoff run signoff/CELL.toml` (extracted) and
`signoff sim ... --schematic`:

| Block row | Limit | Worst, extracted | Worst, schematic | Sign-off |
|---|---|---|---|---|
| Detector time constant (`tau`) | at least 500 ns | 926 ns, ff_cold | 886 ns, ff_cold | pass |
| Supply in the first 2 ns, drawn inverter (`edge`) | at most 3.0 V | 1.64 V, ss_cold | 1.64 V, ss_cold | pass |
| Clamp unit drop at 150 mA (`drop`) | at most 2.5 V | 2.08 V, ss_hot | 2.08 V, ss_hot | pass |

Every zap run delivered at least 1.41 A. Beyond the rated pulse, the supply
reaches 4.0 V at 3.79 A at tt and 3.56 A at ff_hot, and the input gate
reaches 4.5 V a little earlier, at 3.50 A and 3.45 A (`make records`,
extracted core). The supply of each stress mode at
tt (extracted) is 2.08 V (pad positive to ground), 0.20 V (pad negative to
ground), 0.42 V (pad positive to supply), 2.08 V (pad negative to supply),
2.13 V (supply positive) and 1.39 V (supply negative, a magnitude). The same
blocks' rows at eight crossings of the ranges (slow and cold at 1.98 V, fast
and hot at 1.62 V, passives against transistors, typical at both
temperature ends) are in `doc/crossings.rst`, and all of them are met.

`signoff run` ends in SIGNOFF PASS on every configuration in `signoff/`
(`ain_pad`, `rc_detector`, `trigger_inverter` and `clamp_unit`), and
`signoff/pending` is empty. The three planted faults are caught: the
reversed guard diode by the pad leakage row, the clamp units gated from TRIG
by the supply leakage row and by the model's width test, which prints the
model's supply moving from 2.085 V to 3.014 V, and the drain vias left out
of the clamp unit by LVS. The release
run, `signoff run signoff/ain_pad.toml --release`, ended with this line
(1 min 59 s on 8 cores):

    SIGNOFF PASS ain_pad: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The kit's stress model (length of diffusion) is not included in any
figure, because Magic does not extract `sa`, `sb` and `sd`. The design
notes estimate it at 5% to 11% less leakage and drive.

## Blocks

Each block is a hand-written SPICE subcircuit in `cells/`. The drawn ones
have a klayout.db script in `layout/` and a picture in `doc/`.

| Block | Ports | Devices | Drawn |
|---|---|---|---|
| `primary_diodes` | PAD VDD VSS | pd2nw_05v5 300 um^2, pw2nd_05v5 600 um^2, stripes | |
| `secondary_guard` | PAD CORE VDD VSS | res_generic_po 1 kohm, two 8 um^2 5 V diodes | |
| `rc_detector` | VDD TRIG VSS | res_high_po 310 kohm in 8 segments, cap_mim_m3_1 3.2 pF in two plates | 67.3 x 42.7 um |
| `trigger_inverter` | TRIG GATE VDD VSS | pfet_01v8 300/0.18, nfet_01v8 30/0.18 | 17.6 x 35.3 um |
| `clamp_unit` | VDD GATE VSS | nfet_01v8, 20 fingers of 15/0.18, P+ ring | 17.7 x 19.8 um |
| `rail_clamp` | VDD VSS | detector, inverter, 10 clamp units | |
| `ain_pad` | PAD CORE VDD VSS | the above, rail, strap and well lumps | |

The rail lumps come from the metal widths and the drawn clamp straps, and
the primary diodes get a well spreading resistance, because the kit's 5 V
diode model has almost no series resistance. Both, and the estimated wire
loads, are computed in comments in `cells/`. The design review is in
`doc/design_review.rst` and the failures met on the way, with their fixes,
in `doc/design_notes.rst`.

## Model

`model/` is a Python model of the pad (numpy and scipy) whose equations are
listed in the datasheet: an alpha-power law for the clamp with its gate on
its drain, a Shockley law for the upper pad diode, the lower diode's reverse
knee, the rail and well lumps, the TLP source, the junctions' leakage
against temperature, their C-V, and the series resistor's 4kTR noise. The
`model` bench (`benches/fit_model.py`) simulates the blocks at the corner
that `signoff` sets, fits the model, predicts the supply under the rated
pulse, and compares it with the whole-cell `zap_ps` transient of the same
corner in `clamp_error_pct`. It reads the clamp width from the netlist that
it simulates, so units dropped from `rail_clamp` move its figure. The fits
and the netlist reading are tested in `tests/test_model.py`.

## Running

The project needs `signoff`, the sign-off command installed on the chip
machine, along with ngspice, Magic, Netgen, KLayout's Python module
(`$PYTHON_EXE`) and the SKY130 kit under `$PDK_ROOT`. Python packages are
installed by the Makefile.

    make signoff    # draws the core, then signoff run signoff/ain_pad.toml
    make test       # own measurement tests, then signoff run on every configuration

`.ci/run` installs what it uses and calls `make test`. In a clean clone on
8 cores it took 2 min 7 s with 159 tests, including the `model` bench (about
12 s a corner). One whole `signoff run signoff/ain_pad.toml` takes
about 1 min 45 s on 8 cores, and `modes`, the longest bench, about 44 s a
corner (six runs of about 7 s). While designing, `make bench BENCH=hold
CORNER=ff_cold` runs one bench at one corner, `make corners` (or
`make corners VIEW=schematic`) runs every bench at every corner into
`build/corners/`, `make crossings` writes `doc/crossings.rst`, and
`make layout` writes `build/layout/CELL.gds`. The datasheet's records run
outside CI: `make model` runs the model bench at every corner into
`build/model/`, `make records` runs the transistor points of the curves
(`records/`, about 7 minutes) and writes `records/summary.csv`, and after
`make test`, `make datasheet` draws the curves and the core and fills the
datasheet's tables.

The benches are plain ngspice decks in `benches/`, except `modes`, which runs
the six stress modes as six ngspice runs of one cell (`benches/modes.py`).
Our own measurement code (the TLP current gate, the worst over the modes,
the hold time, the edge window, the detector's time constant, the unit's
drop, the current and leakage scaling, the model's fits) is tested in
`tests/` on stand-in circuits with known answers, and the records' and the
datasheet's readers in `records/` and `doc/`.

The figures above are simulations of the extracted core unless a column says
schematic. A sign-off run prints SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PARTIAL
or SIGNOFF FAIL as its last line, and only SIGNOFF PASS is signed off.
