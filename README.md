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

Schematic figures (no block is drawn yet) from `make corners`, which runs
`signoff sim` on every bench at every corner, and from `signoff run` for the
rows it judges. The corners are those of the specification's lock: tt
(1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -20 C), ff_hot
(1.98 V, 85 C) and ff_cold (1.98 V, -20 C).

| Row | Limit | tt | Worst corner | Sign-off |
|---|---|---|---|---|
| Supply, TLP pad to ground (`zap_ps`) | at most 4.0 V | 2.06 V | 2.25 V, ss_hot | open |
| Supply, TLP supply to ground (`zap_ds`) | at most 4.0 V | 2.11 V | 2.31 V, ss_hot | open |
| Supply in the first 2 ns (`zap_ds` edge) | no row | 1.55 V | 1.66 V, ss_cold | |
| Input gate, positive TLP (`zap_ps`) | at most 4.5 V | 2.90 V | 2.96 V, ss_cold | open |
| Input gate, negative TLP (`zap_ns`) | at least -1.5 V | -0.86 V | -0.91 V, ff_cold | open |
| Clamp hold time (`hold`) | at least 300 ns | 1598 ns | 1164 ns, ff_cold | open |
| Clamp hold time, 10 mismatch samples | at least 300 ns | | 1156 ns, ff_cold | met |
| Clamp current, power-up ramp (`powerup`) | at most 5 mA | 0.78 uA | 0.90 uA, ss_cold | open |
| Clamp current, 0.2 V step (`step`) | at most 5 mA | 49 uA | 53 uA, ss_hot | met |
| Supply leakage, 1.8 V, 27 C, tt (`leak`) | at most 200 nA | 1.4 nA | | met |
| Supply leakage, 1.98 V, 85 C, ff (`leak`) | at most 20 uA | | 92 nA, ff_hot | met |
| Pad leakage, 1.98 V, 85 C (`leak`) | at most 1 nA | 0.18 nA | 0.18 nA, every corner | met |
| Worst supply over six modes (`modes`) | at most 4.0 V | 2.11 V | 2.31 V, ss_hot; no convergence at ss_cold and ff_cold | met at tt, open |
| Model against transistors | at most 10 % | | | not built |
| Supply, 1.2 ns TLP (`zap_fast`, stretch) | at most 5.0 V | 3.52 V | 3.76 V, ss_hot | printed |
| Added pad capacitance (`pad_cap`, stretch) | at most 1.5 pF | 0.84 pF | 0.99 pF, ss_hot | printed |

Every zap run that finished delivered at least 1.41 A. `modes` does not
converge at ss_cold and ff_cold, although each of its modes does in its own
bench there; the design notes keep what was tried. The supply of
each stress mode at tt is 2.06 V (pad positive to ground), 0.24 V (pad
negative to ground), 0.46 V (pad positive to supply), 2.05 V (pad negative to
supply), 2.11 V (supply positive) and 1.37 V (supply negative, a magnitude).

`signoff run signoff/ain_pad.toml` ends in SIGNOFF OPEN. The rows marked open
are listed in `signoff/pending` with their reasons. Most of them are open
because signoff accepts a bench that never uses the corner's supply only
from a reason on the locked row, and the zap benches stress an unpowered
cell.

## Blocks

Each block is a hand-written SPICE subcircuit in `cells/`.

| Block | Ports | Devices |
|---|---|---|
| `primary_diodes` | PAD VDD VSS | pd2nw_05v5 300 um^2, pw2nd_05v5 600 um^2, stripes |
| `secondary_guard` | PAD CORE VDD VSS | res_generic_po 1 kohm, two 8 um^2 5 V diodes |
| `rc_detector` | VDD TRIG VSS | res_high_po 310 kohm, cap_mim_m3_1 3.2 pF |
| `trigger_inverter` | TRIG GATE VDD VSS | pfet_01v8 300/0.18, nfet_01v8 30/0.18 |
| `clamp_unit` | VDD GATE VSS | nfet_01v8, 20 fingers of 15/0.18 |
| `rail_clamp` | VDD VSS | detector, inverter, 10 clamp units |
| `ain_pad` | PAD CORE VDD VSS | the above, rail and well lumps |

The rail lumps come from the drawn metal widths, and the primary diodes get
a well spreading resistance, because the kit's 5 V diode model has almost no
series resistance. Both are computed in comments in `cells/ain_pad.spice`.
The design review is in `doc/design_review.rst` and the failures met on the
way, with their fixes, in `doc/design_notes.rst`.

## Running

The project needs `signoff`, the sign-off command installed on the chip
machine, along with ngspice and the SKY130 kit under `$PDK_ROOT`. Python
packages are installed by the Makefile.

    make signoff    # sign-off of the cell: signoff run signoff/ain_pad.toml
    make test       # own measurement tests, then signoff run on every configuration

`.ci/run` installs what it uses and calls `make test`. One whole sign-off run
takes about 90 s on 8 cores, and one bench at ss_cold about 7 s (`zap_ps`,
7.5 s, and `hold`, 6.1 s, wall time of `signoff sim`). While designing,
`make bench BENCH=hold CORNER=ff_cold` runs one bench at one corner and
`make corners` runs every bench at every corner into `build/corners/`.

The benches are plain ngspice decks in `benches/`. Our own measurement code
(the TLP current gate, the worst over the modes, the hold time, the current
and leakage scaling) is tested in `tests/` on stand-in circuits with known
answers.

The figures above are schematic simulations. A sign-off run prints SIGNOFF
PASS, SIGNOFF OPEN, SIGNOFF PARTIAL or SIGNOFF FAIL as its last line, and
only SIGNOFF PASS is signed off.
