# ain_pad

`ain_pad` is an ESD-protected analog input pad cell for a SKY130 wearable
biopotential chip. It carries a 1.33 A, 100 ns transmission-line pulse (TLP,
10 ns rise, 50 ohm source) without taking the protected supply above 4.0 V,
and leaks well under 1 nA into a high-impedance electrode. Every pad carries
its own rail clamp, so the protection does not depend on where the pad sits
on the ring. Beside it, `dio_pad` is the chip's bidirectional 1.8 V digital
pad on the same protection, with its own section below.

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

In the drawn cell the supply pins VDD and VSS sit beside the clamp array,
at the clamp's end of R_rail_vdd and R_rail_vss, and the guard's small
diodes tap the rails beside the primary diodes. The whole cell is one hard
macro of 75 x 181.55 um with a 59 x 59 um bond pad over the primary diodes,
written as GDS and LEF by `make layout`.

## Results

The datasheet, `doc/datasheet.rst`, gives every row with its minimum,
typical and maximum over the corners, the six stress modes, the protection
capacity, the model at each corner, the main curves and the layout. The
table below is its summary. All five leaves are drawn and every row is
simulated on their extracted netlists (capacitance only), with the buses,
straps, contacts and routes between them as lumps and wire loads in
`cells/ain_pad.spice` and `cells/rail_clamp.spice`, taken from the drawn
cell. The extracted columns come from `signoff run signoff/ain_pad.toml`,
which met every row, and the schematic column from
`make corners VIEW=schematic`, which runs `signoff sim --schematic` on every
bench at every corner. The column "extracted core" keeps the worst figures
of `make corners` before the diodes and the guard were drawn
(detector, inverter and clamp unit extracted, diodes, guard and rails as
schematic with estimated loads), so the effect of drawing them shows. The
corners are those of the lock: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C),
ss_cold (1.62 V, -20 C), ff_hot (1.98 V, 85 C) and ff_cold (1.98 V, -20 C).

| Row | Limit | tt, extracted | Worst, extracted | Worst, extracted core | Worst, schematic | Sign-off |
|---|---|---|---|---|---|---|
| Supply, TLP pad to ground (`zap_ps`) | at most 4.0 V | 2.05 V | 2.17 V, ss_hot | 2.27 V, ss_hot | 2.17 V, ss_hot | met |
| Supply, TLP supply to ground (`zap_ds`) | at most 4.0 V | 2.11 V | 2.25 V, ss_hot | 2.34 V, ss_hot | 2.25 V, ss_hot | met |
| Input gate, positive TLP (`zap_ps`) | at most 4.5 V | 3.06 V | 3.13 V, ss_cold | 2.99 V, ss_cold | 3.13 V, ss_cold | met |
| Input gate, negative TLP (`zap_ns`) | at least -1.5 V | -1.00 V | -1.03 V, ss_cold | -0.91 V, ff_cold | -1.03 V, ss_cold | met |
| Clamp hold time (`hold`) | at least 300 ns | 2612 ns | 1846 ns, ff_cold | 1227 ns, ff_cold | 1751 ns, ff_cold | met |
| Clamp hold time, 10 mismatch samples | at least 300 ns | | 1839 ns, ff_cold | 1220 ns, ff_cold | | met |
| Clamp current, power-up ramp (`powerup`) | at most 5 mA | 1.01 uA | 1.22 uA, ff_hot | 1.07 uA, ss_cold | 1.03 uA, ff_hot | met |
| Clamp current, 0.2 V step (`step`) | at most 5 mA | 83 uA | 87 uA, ss_hot | 73 uA, ss_hot | 61 uA, ss_hot | met |
| Supply leakage, 1.8 V, 27 C, tt (`leak`) | at most 200 nA | 1.42 nA | | 1.41 nA | 1.38 nA | met |
| Supply leakage, 1.98 V, 85 C, ff (`leak`) | at most 20 uA | | 92.7 nA, ff_hot | 92.7 nA, ff_hot | 92.2 nA, ff_hot | met |
| Pad leakage, 1.98 V, 85 C (`leak`) | at most 1 nA | 0.042 nA | 0.042 nA, every corner | 0.18 nA | 0.032 nA | met |
| Worst supply over six modes (`modes`) | at most 4.0 V | 2.11 V | 2.25 V, ss_hot | 2.34 V, ss_hot | 2.25 V, ss_hot | met |
| Model against transistors (`model`, every corner in the datasheet) | at most 10 % | 0.04 % | 0.26 %, ss_cold (`make model`) | 0.26 %, ss_cold | | met |
| Supply, 1.2 ns TLP (`zap_fast`, stretch) | at most 5.0 V | 3.61 V | 3.82 V, ss_hot | 3.88 V, ss_hot | 3.74 V, ss_hot | printed |
| Added pad capacitance (`pad_cap`, stretch) | at most 1.5 pF | 0.99 pF | 1.07 pF, ss_hot | 1.04 pF, ss_hot | 0.64 pF, ss_hot | printed |
| Largest TLP current at a 4.0 V supply (`make records`, datasheet) | | 4.80 A | 3.61 A, ff_hot | 3.56 A, ff_hot | | recorded |

Drawing the diodes and the guard, and with them the contacts that the first
lumps left out, moved three things. The supply reads about 0.1 V lower,
because the schematic now puts the supply pins beside the clamp array, as
drawn, so the VDD rail from the diodes lies on the pad's side of the
measurement. The input gate moves out by 0.1 V at both polarities, because
the guard now taps the rails beside the diodes and its small diodes carry
4.1 and 16.1 ohm of contacts. The pad capacitance grows by only 0.03 pF
with the bond pad and the routes, because the diodes' stripes are half as
wide as planned. The schematic column drops the leaves' wiring, which explains its
lower capacitance and step current. The design notes give each of these.
The hold time moved since the "extracted core" column for another reason.
The inverter's NMOS is now 2/0.18 instead of 30/0.18, for the powered stress
mode below, so it pulls the clamp gate down later as TRIG charges. The
power-up current, about a microamp against the 5 mA row, moved by 0.1 uA
with it.

Beyond the specification's six TLP modes, the cell is zapped as pads are
qualified and used: a 2 kV human-body-model (HBM) zap from the network of
the ESDA/JEDEC joint standard for human-body-model testing, a TLP from one
pad to another on shared rails, and a TLP on a cell powered from a
regulator that can only source. These are the project's own rows in
`signoff/ain_pad.toml`, outside the lock, held at every corner on the
extracted leaves by the same `signoff run`:

| Row | Limit | tt, extracted | Worst, extracted | Sign-off |
|---|---|---|---|---|
| HBM tester alone into a short, 2 kV (`hbm_source`) | 1.20 to 1.48 A, 2 to 10 ns rise, 130 to 170 ns decay | 1.22 A, 8.64 ns, 150 ns | (tester alone, tt) | met |
| Supply, HBM pad to ground (`hbm_ps`) | at most 4.0 V | 1.89 V | 2.01 V, ss_hot | met |
| Input gate, HBM pad positive (`hbm_ps`) | at most 4.5 V | 2.89 V | 2.97 V, ss_cold | met |
| Input gate, HBM pad negative (`hbm_ns`) | at least -1.5 V | -0.97 V | -1.01 V, ss_cold | met |
| Supply, HBM supply to ground (`hbm_ds`) | at most 4.0 V | 1.89 V | 2.01 V, ss_hot | met |
| Input gate, HBM supply to ground (`hbm_ds`) | at most 4.5 V | 1.11 V | 1.19 V, ss_cold | met |
| Rail-to-rail supply, TLP pad to pad (`pin_to_pin`) | at most 4.0 V | 1.52 V | 1.64 V, ss_cold | met |
| Input gates against VSS, pad to pad (`pin_to_pin`) | at most 4.5 V | 2.51 V | 2.60 V, ss_cold | met |
| Input gates against VSS, pad to pad, negative (`pin_to_pin`) | at least -1.5 V | -1.00 V | -1.03 V, ss_cold | met |
| Supply, TLP on a powered cell (`powered`) | at most 4.0 V | 3.12 V | 3.29 V, ff_cold | met |
| Input gate, TLP on a powered cell (`powered`) | at most 4.5 V | 4.07 V | 4.38 V, ff_cold | met |

The powered cell meets the pulse with TRIG at the supply, so its plateau
sits near TRIG plus the inverter PMOS's threshold, about 1 V above the
unpowered one. With the inverter's NMOS at its first 30/0.18 it fought the
PMOS, and the input gate reached 4.60 V at tt and 4.94 V at ff_cold, so the
NMOS is now 2/0.18 (design notes). The datasheet rates the cell at 2 kV HBM
and 1.33 A TLP in every mode above, which is the current that its metal,
vias and diode perimeter are sized for. Above the ratings, `make records`
(transistors, extracted leaves) finds the input gate reaching 4.5 V first,
at an HBM level of 4.99 kV at tt and at ff_hot (the worst corner), and the
supply reaching 4.0 V under a 1.2 ns pulse of 1.98 A at tt and 1.65 A at
ss_hot. These are clamping figures, not ratings, because no simulation here
predicts damage. Latch-up is not simulated: the kit's models hold no
parasitic bipolars. The Python model predicts the HBM supply within 0.3 %
of the transistors at tt and at the hot corners, and 4.6 % and 3.4 % low at
ss_cold and ff_cold, where the transistors' peak is the spike before the
clamp turns on. It predicts the pin-to-pin supply on the flat top within
0.6 % at every corner (`make model` against the extracted runs).

Each drawn block has its own row in its own configuration, loaded by its
next stage, from `signoff run signoff/CELL.toml` (extracted) and
`signoff sim ... --schematic`. The assembled cell's row is judged on the
flat extraction of the whole drawn cell, bond pad and routes included:

| Block row | Limit | Worst, extracted | Worst, schematic | Sign-off |
|---|---|---|---|---|
| Detector time constant (`tau`) | at least 500 ns | 912 ns, ff_cold | 872 ns, ff_cold | pass |
| Supply in the first 2 ns, drawn inverter (`edge`) | at most 3.0 V | 1.64 V, ss_cold | 1.64 V, ss_cold | pass |
| Clamp unit drop at 150 mA, its own metal and contacts (`drop`) | at most 2.5 V | 2.26 V, ss_hot | 2.26 V, ss_hot | pass |
| Primary diodes' capacitance at half supply (`diode_cap`) | at most 1.2 pF | 0.965 pF, ss_hot | 0.545 pF, ss_hot | pass |
| CORE above VDD at 1 mA through R_ser (`guard`) | at most 1.0 V | 0.983 V, ss_cold and ff_cold | 0.983 V, ss_cold | pass |
| Whole cell's added pad capacitance, flat extraction (`pad_cap` in `ain_pad_cell`) | at most 1.5 pF | 1.07 pF, ss_hot | 0.58 pF, ss_hot (LVS view, no wiring) | pass |
| Assembled cell's area (goal) | at most 15,000 um^2 | 13,616 um^2 | | pass |

The whole drawn cell adds 0.99 pF to PAD at tt, 1.07 pF at ss_hot, 1.05 pF
at ss_cold, 0.92 pF at ff_hot and 0.91 pF at ff_cold on its flat
extraction, within 2 fF of the leaves' extractions with the route loads of
`cells/ain_pad.spice` in `ain_pad.toml`, which were taken from it. Every zap run delivered at least
1.39 A. Beyond the rated pulse, the supply
reaches 4.0 V at 4.80 A at tt and 3.61 A at ff_hot, and the input gate
reaches 4.5 V earlier, at 3.18 A and 3.04 A (`make records`, extracted
leaves). The supply of each stress mode at tt is in the datasheet. The
blocks' rows at eight crossings of the ranges (slow and cold at 1.98 V, fast
and hot at 1.62 V, passives against transistors, typical at both
temperature ends) are in `doc/crossings.rst`, and all of them are met.

`signoff run` ends in SIGNOFF PASS on every configuration in `signoff/`
(`ain_pad`, `ain_pad_cell`, `primary_diodes`, `secondary_guard`,
`rc_detector`, `trigger_inverter` and `clamp_unit`), and `signoff/pending`
is empty. The seven planted faults are caught. The reversed guard diode,
drawn in the guard's layout, is caught by the pad leakage row (37 uA) and
by the guard's LVS. The clamp units gated from TRIG are caught by the supply
leakage row and by the model's width test, which prints the model's supply
moving from 2.085 V to 3.014 V. The drain vias left out of the clamp unit
and one clamp unit's VSS strap left off the assembled cell are caught by
their LVS. The HBM tester without its series inductance rises in 0.08 ns
and fails `hbm_source_rise`. With only two clamp units, the powered supply
reaches 4.85 to 6.23 V and fails `supply_powered`, which it can only do
because the bench's regulator cannot sink the pulse. The release
run, `signoff run signoff/ain_pad.toml --release`, ended with this line:

    SIGNOFF PASS ain_pad: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The kit's stress model (length of diffusion) is not included in any
figure, because Magic does not extract `sa`, `sb` and `sd`. The design
notes estimate it at 5% to 11% less leakage and drive.

## Blocks

Each block is a hand-written SPICE subcircuit in `cells/`, drawn by a
klayout.db script in `layout/` with a picture in `doc/`. `layout/ain_pad.py`
assembles the whole cell as one macro with its bond pad and writes its LEF
abstract, and `layout/lvs_view.py` derives the cell's LVS view from
`cells/ain_pad.spice` with the lumps shorted.

| Block | Ports | Devices | Drawn |
|---|---|---|---|
| `primary_diodes` | PAD VDD VSS | pd2nw_05v5 152.5 um^2 and pw2nd_05v5 305 um^2, 10 and 20 stripes of 0.5 x 30.5 um, a double guard ring, PAD on a met4 plate | 71.9 x 62.0 um |
| `secondary_guard` | PAD CORE VDD VSS | res_generic_po 1 kohm in two legs, d_up 32 um^2 and d_dn 8 um^2 5 V diodes in their rings | 10.3 x 24.0 um |
| `rc_detector` | VDD TRIG VSS | res_high_po 310 kohm in 8 segments, cap_mim_m3_1 3.2 pF in two plates | 67.3 x 42.7 um |
| `trigger_inverter` | TRIG GATE VDD VSS | pfet_01v8 300/0.18, nfet_01v8 2/0.18 | 17.6 x 35.3 um |
| `clamp_unit` | VDD GATE VSS | nfet_01v8, 20 fingers of 15/0.18, P+ ring | 17.7 x 19.8 um |
| `rail_clamp` | VDD VSS | detector, inverter, 10 clamp units, route loads | placed in `ain_pad` |
| `ain_pad` | PAD CORE VDD VSS | the above, a 59 x 59 um met5 bond pad, rail, strap, contact and well lumps | 75 x 181.55 um, 13,616 um^2 |

The lumps come from the drawn metal, with the contacts of each path counted
at the kit's resistance per cut, and the primary diodes get a well
spreading resistance, because the kit's 5 V diode model has almost no
series resistance. Each is computed in a comment in `cells/ain_pad.spice`.
The wire loads between the blocks come from the assembled cell's flat
extraction less those of its leaves. The design review is in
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

## dio_pad, the digital pad

`dio_pad` is a bidirectional 1.8 V digital pad for the chip's SPI,
interrupt and reset lines to a microcontroller or radio. It keeps the whole
protection of `ain_pad`, the same drawn primary diodes, guard and rail
clamp with the same rail lumps (`cells/dio_pad.spice` places `ain_pad`
itself), and adds a thick-oxide output driver with two drive strengths and
tri-state, a Schmitt receiver with input enable, and weak pulls. There is
one supply, so no level shifter is needed.

```
        A, OE, DS ──> pre-driver (thin oxide, break-before-make) ──> P and N gates
                                                                     │
 PAD ──┬──────── output driver (g5v0d10v5, 2 mA and 6 mA legs) ───── straps ── VDD, VSS
       │
   primary_diodes
       │
       └── R_ser (secondary_guard) ── CORE ──┬── Schmitt, cut by IE ── NOR ──> Y
                                             └── pulls (PU, PD), 50 kohm
 VDD, VSS ─── rail_clamp (detector, inverter, ten clamp units)
```

| Port | Direction | Function |
|---|---|---|
| PAD | inout | bond pad |
| A | in | data driven onto PAD while OE is high |
| OE | in | output enable; low leaves both drivers off |
| DS | in | drive select; low gives the 2 mA leg, high adds the 6 mA leg |
| IE | in | input enable; low holds Y low and cuts the receiver's current whatever PAD does |
| PU, PD | in | weak pull-up and pull-down on CORE; PU wins when both are high |
| Y | out | PAD's level (PAD and IE), to the core |
| VDD, VSS | supply | 1.62 to 1.98 V, as `ain_pad` |

The final stage is pfet_g5v0d10v5 and nfet_g5v0d10v5 at L = 0.5 um, 700 um
of PMOS in 10 um fingers and 192 um of NMOS in 8 um fingers, written one
instance a finger because the kit's cards put a fixed body network in
every instance. Its gates see PAD, which reaches 6 to 7 V under the TLP, so
it is thick oxide. The pre-driver gives each device's gate a gap of about
0.4 ns with both devices off at every edge. The receiver and the pulls sit
behind R_ser on CORE, which the guard holds within a diode drop of the
rails, so they are thin oxide.

### Layout

`dio_pad` is one hard macro, written as GDS and LEF by `make layout`.
`layout/dio_pad.py` places the floorplan of `ain_pad` through the same
code in `layout/ain_pad.py`, so the protection, its rails and their lumps
are those of `ain_pad`. The output driver is a band of its own beyond the
bond pad, outside the path between the primary diodes and the clamp array,
and the receiver sits in the band above the array, right of the guard.
A, OE, DS, IE, PU, PD and Y are on the core edge, left of the detector.
PAD, VDD and VSS are as in `ain_pad`.

| Cell | Size | Area |
|---|---|---|
| `dio_pad` | 75 x 213.155 um | 15,987 um^2 (goal: at most 16,000) |
| `ain_pad` | 75 x 181.55 um | 13,616 um^2 |
| the kit's 3.3 V GPIO pad, for comparison | 80 x 198 um | 15,837 um^2 (its LEF) |

| Block | Size | Drawn |
|---|---|---|
| `output_driver` | 73.95 x 28.6 um | the two PMOS legs in a row, each in an N-well of its own inside an N+ ring, with a P+ guard ring on VSS around both; the two NMOS legs and the thin-oxide pre-driver in the row below, each NMOS leg with its P+ ring under the substrate-isolation marker, inside an N-well guard ring on VDD |
| `input_receiver` | 29.2 x 12.3 um | IE inverter, Schmitt, footer and keeper, NOR and the pull switches in one row, the two pulls folded below as four 24.5 um res_high_po stripes |

![dio_pad](doc/dio_pad.png)

`signoff run signoff/dio_pad_cell.toml` checks the assembled cell: DRC in
both decks, LVS against the connections of `cells/dio_pad.spice` with the
lumps shorted, the LEF, the area goal (15,949 um^2 of drawn extent) and
the pad leakage of the flat extraction (at most 8.9 nA at 1.98 V and
85 C, against the 100 nA row). The driver and the receiver have
configurations of their own: VOL at 8 mA on the driver alone (at most
0.346 V, ss_hot) and the hysteresis on the receiver alone (at least
0.236 V, ff_hot).

### Results

The rows below are the project's own, at the five corners of the lock,
from `signoff run signoff/dio_pad.toml` with all seven leaves drawn and
extracted (capacitance only), the strap, well and contact lumps computed
from the drawing. Every row is met.

| Row | Limit | tt | Worst |
|---|---|---|---|
| VOL at 2 mA, DS low / 8 mA, DS high (`dio_drive`) | at most 0.45 V | 0.190 / 0.199 V | 0.351 / 0.364 V, ss_hot |
| VDD - VOH at -2 mA / -8 mA (`dio_drive`) | at most 0.45 V | 0.185 / 0.201 V | 0.327 / 0.368 V, ss_cold |
| A to PAD, 15 pF, DS high, rise / fall (`dio_delay`) | at most 3 ns | 1.68 / 1.89 ns | 2.63 / 2.71 ns, ss_cold |
| A to PAD, 15 pF, DS low, rise / fall (`dio_delay`) | at most 8 ns | 3.70 / 4.29 ns | 6.11 ns ss_cold / 6.18 ns ss_hot |
| OE to PAD enable, high / low (`dio_enable`) | at most 3 ns | 1.44 / 1.49 ns | 2.29 ns ss_cold / 2.15 ns ss_hot |
| OE to PAD disable, high / low (`dio_enable`) | at most 3 ns | 2.64 / 2.26 ns | 2.84 ns ss_cold / 2.40 ns ss_hot |
| Shoot-through charge, worse edge (`dio_shoot`) | at most 10 % of 15 pF x VDD | 2.37 % | 2.47 %, ss_hot |
| Schmitt rising threshold (`dio_schmitt`) | at most 0.65 VDD | 0.598 VDD | 0.622 VDD, ss_cold |
| Schmitt falling threshold (`dio_schmitt`) | at least 0.35 VDD | 0.442 VDD | 0.387 VDD, ss_cold |
| Hysteresis (`dio_schmitt`) | at least 0.15 V | 0.280 V | 0.246 V, ff_hot |
| PAD to Y, slower edge (`dio_receive`) | at most 1 ns | 0.50 ns | 0.66 ns, ss_cold |
| Pull-up, PAD at 0 / pull-down, PAD at VDD (`dio_pulls`) | 25 to 100 kohm | 57.1 / 53.4 kohm | 48.7 to 66.3 / 45.8 to 61.5 kohm |
| Pad leakage, tri-stated, 1.98 V, 85 C (`dio_leak`) | at most 100 nA | 4.30 nA | 8.89 nA, ff |
| Supply current, IE low, PAD at VDD/2 (`dio_idle`) | at most 1 uA | 0.002 uA | 0.105 uA, ff_hot |
| Supply leakage, 1.8 V, 27 C, tt (`dio_leak`) | at most 200 nA | 1.67 nA | |
| Supply leakage, 1.98 V, 85 C, ff (`dio_leak`) | at most 20 uA | | 108 nA, ff_hot |
| Function, 25 MHz into 15 pF, outside driver, IE low (`dio_function`) | no wrong sample | 0 of 26 | 0 of 26, every corner |
| Clamp current while toggling from the powered-mode supply (`dio_toggle`) | at most 5 mA | 0.053 mA | 0.078 mA, ff_cold |
| Supply, TLP pad to ground (`zap_ps`, worst driver state) | at most 4.0 V | 2.06 V | 2.18 V, ss_hot |
| Supply, TLP supply to ground (`zap_ds`) | at most 4.0 V | 2.11 V | 2.25 V, ss_hot |
| Supply, worst of the six modes (`zap_*`, `modes_*`) | at most 4.0 V | 2.11 V | 2.25 V, ss_hot |
| CORE, positive TLP (`zap_ps`) | at most 4.5 V | 3.04 V | 3.11 V, ss_cold |
| CORE, negative TLP (`zap_ns`) | at least -1.5 V | -0.99 V | -1.03 V, ss_cold |
| Any two terminals of a thick-oxide device, six modes | at most 10.5 V | 5.50 V | 6.60 V, ss_hot (pad negative to VDD) |

The zap and modes benches run the driver in each of its three unpowered
states (both drivers off, PMOS on, NMOS on) and take the worst. Both
planted faults are caught on the extraction: the reversed
break-before-make, drawn in the driver's script, takes shoot-through to
16.1 to 19.1 %, and the Schmitt's feedback pair left out of the
receiver's drawing takes the hysteresis to 0.011 V or less. The driver's
own configuration catches a drain via row left out of one NMOS finger by
LVS. The pad capacitance that the whole drawn cell adds at half the supply
and 1 MHz, the receiver's gate and the bond pad included, is 1.75 pF at tt
and from 1.66 pF (ff_cold) to 1.85 pF (ss_hot), and up to 1.98 pF with
PAD at 0 V (`signoff sim` of `dio_pad_cap` on the flat extraction in
`signoff/dio_pad_cell.toml` at each corner, printed and not bounded). The
driver's drawn PAD wiring adds about 0.3 pF of it. The drivers' drains
carry 23 to 28 % of a pad-positive pulse and 5 to 8 % of a pad-negative
one; the design notes give both views of that share, with the well lumps
in place and shorted.

The pad is not fail-safe. With VDD off, a high level on PAD powers VDD
through D_up and the PMOS drains, so a powered neighbour must not drive
PAD while this chip is off.

The metal of the driver's tap rings is sized for the well current with the
well lumps in place, not for the shorted bound that the drains and
contacts are sized for; that stands in `signoff/pending` with the Liberty
and Verilog views, which `dio_pad` does not have yet.

## Running

The project needs `signoff`, the sign-off command installed on the chip
machine, along with ngspice, Magic, Netgen, KLayout's Python module
(`$PYTHON_EXE`) and the SKY130 kit under `$PDK_ROOT`. Python packages are
installed by the Makefile.

    make signoff    # draws every block, then signoff run signoff/ain_pad.toml
    make test       # own measurement tests, then signoff run on every configuration

`.ci/run` installs what it uses and calls `make test`, which runs the
configurations three at a time, each into its own log, and prints the logs
in order. In a clean clone on 8 cores with an empty HOME it took 4 min 21 s
with 370 tests and the eleven configurations, the apt and pip installs
included; `dio_pad` took 212 s for its 40 rows on the seven extracted
leaves and 23 s for its two faults, and `ain_pad` 223 s for its 27 rows,
side by side. On the drawn cell, `dio_delay` takes 17.3 s at ss_cold and
`zap_ps` and `modes_nd` about 14 s (`signoff sim` on an idle machine; the
other benches were timed at 11 to 31 s at ss_cold on the schematic driver
and receiver), and each zap or mode bench runs the three driver states in
one ngspice process. One whole
`signoff run signoff/ain_pad.toml` takes about 2 min 20 s on 8 cores, and
`modes`, the longest bench, about 44 s a corner (six runs of about 7 s).
Of the further stress modes, `pin_to_pin` takes 14 to 20 s a corner,
`powered` about 14 s, each HBM bench 7 to 10 s and `hbm_source` 1 s
(`signoff sim` at every corner, with other runs sharing the machine).
While designing, `make bench BENCH=hold CORNER=ff_cold` runs one bench at
one corner, `make corners` (or `make corners VIEW=schematic`) runs every
bench at every corner into `build/corners/`, `make crossings` writes
`doc/crossings.rst`, and `make layout` writes `build/layout/CELL.gds` for
every leaf and both assembled cells, their LEFs `build/layout/ain_pad.lef`
and `build/layout/dio_pad.lef`, and their LVS views in `build/lvs/`. `make dio_share` runs `dio_pad`'s `zap_ps` and
`zap_ns` at every corner with the driver's well lumps in place and shorted
(`records/dio_share.toml`, outside CI). The datasheet's records run outside CI: `make
model` runs the model bench at every corner into `build/model/`, `make
records` runs the transistor points of the curves and the searches of the
ESD levels (`records/`, 8 min 46 s with four runs at once,
`RECORDS_JOBS=4`) and writes `records/summary.csv`, and after
`make test`, `make datasheet` draws the curves and the layout pictures and
fills the datasheet's tables.

The benches are plain ngspice decks in `benches/`, except `modes`, which runs
the six stress modes as six ngspice runs of one cell (`benches/modes.py`),
and `dio_pad`'s zap and mode benches (`benches/dio_zap.py`), which find the
thick-oxide devices and their terminals in ngspice's own expanded listing.
Our own measurement code (the TLP current gate and its sign, the worst over
the modes, the hold time, the edge window, the detector's time constant, the
unit's drop, the current and leakage scaling, the HBM waveform's peak, rise
and decay, the worse of an edge run and a whole run, the worse of two cells,
TRIG's settling, the clamp current from its strap, the regulator that cannot
sink, the model's fits and its HBM and pin-to-pin paths, and for `dio_pad`
the output levels, the A-to-PAD delays, the strap-current integral, the
enable and disable times, the Schmitt
thresholds, the pull resistance, the wrong samples, the drivers' share, the
worst driver state and the thick-oxide terminal maximum) is tested in
`tests/` on stand-in circuits with known answers, and the records' searches
and readers and the datasheet's readers in `records/` and `doc/`.

The figures above are simulations of the extracted core unless a column says
schematic. A sign-off run prints SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PARTIAL
or SIGNOFF FAIL as its last line, and only SIGNOFF PASS is signed off.
