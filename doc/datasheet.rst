ain_pad datasheet
=================

``ain_pad`` is an ESD-protected analog input pad for SKY130. It is made for
the electrode inputs of a wearable biopotential chip, where the input must
leak far less than 1 nA into a high-impedance electrode and still survive a
1.33 A, 100 ns transmission-line pulse (TLP, 10 ns rise, 50 ohm source)
without taking the protected supply above 4.0 V. Every pad carries its own
rail clamp, so the protection does not depend on where the pad sits on the
ring.

How it protects
---------------

A positive pulse on PAD is steered by the primary diode D_up onto VDD, and
the rail clamp carries it from VDD to VSS. A negative pulse goes through
D_dn from VSS. The clamp is an array of ten units of twenty nfet_01v8
fingers (3000 um of width at 0.18 um) that carries the whole pulse in its
channel, because the kit models neither snapback nor avalanche. An RC
detector (310 kohm of res_high_po and 3.2 pF of MIM, about 1 us) holds TRIG
low for the first microsecond of a fast edge on VDD, so the inverter drives
the clamp gates to the supply. On a slow power-up ramp TRIG follows VDD, the
inverter output stays low and the clamp stays off.

The input gate behind the pad sees the pulse through a 1 kohm poly resistor
and two small secondary diodes, so it stays within a diode drop of the rails
while the primary path takes the current. The resistor is the only element
in the signal path, and its thermal noise is the pad's noise.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - PAD
     - analog in
     - bond pad, to the electrode
   * - CORE
     - analog out
     - to the input gate, 1 kohm from PAD
   * - VDD
     - supply
     - protected supply, 1.62 to 1.98 V
   * - VSS
     - ground
     - ground and substrate

Operating conditions
--------------------

The cell is specified for a supply of 1.62 to 1.98 V, a temperature of -20
to 85 C, and a pad voltage between the rails. The characteristics and the
model were simulated at the five corners of the specification, and the
curves at typical and at the corners named on them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - slow
     - 1.62 V
     - -20 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - low
   * - ff_cold
     - fast
     - 1.98 V
     - -20 C
     - low

A TLP test stresses an unpowered cell, so the corner's supply does not enter
the TLP rows. The leakage rows are taken at the supply and temperature that
the specification names for them.

Electrical characteristics
--------------------------

Min, typical and max are taken over the five corners, with the corner that
gave each end. The figures come from ``signoff run signoff/ain_pad.toml``
with all five leaves simulated from their extracted netlists (capacitance
only). The buses and routes between the leaves are lumps and wire loads in
``cells/ain_pad.spice``, taken from the drawn cell. The model's row compares
the Python model with the same extracted netlists. Pad leakage is the same at
every corner, because the kit's diode models move their capacitance with the
process corner but not their saturation current, so only temperature moves
it.

.. generated electrical

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 14 14 14

   * - Characteristic
     - Min
     - Typical
     - Max
     - Limit
     - Source
   * - protected supply, positive TLP pad to ground
     - 1.92 V, ff_cold
     - 2.05 V
     - 2.17 V, ss_hot
     - at most 4 V
     - extracted
   * - protected supply, positive TLP supply to ground
     - 1.98 V, ff_cold
     - 2.11 V
     - 2.25 V, ss_hot
     - at most 4 V
     - extracted
   * - input gate, positive TLP pad to ground
     - 2.97 V, ff_hot
     - 3.06 V
     - 3.13 V, ss_cold
     - at most 4.5 V
     - extracted
   * - input gate, negative TLP pad to ground
     - -1.03 V, ss_cold
     - -0.996 V
     - -0.922 V, ff_hot
     - at least -1.5 V
     - extracted
   * - clamp held on after the TLP edge (binds at fast)
     - 1846 ns, ff_cold
     - 2612 ns
     - 3614 ns, ss_hot
     - at least 300 ns
     - extracted
   * - clamp held on after the TLP edge, 10 mismatch samples
     - 1839 ns, ff_cold
     - 
     - 1852 ns, ff_cold
     - at least 300 ns
     - extracted, 10 mismatch samples
   * - peak clamp current, 0 to 1.98 V supply ramp in 20 us
     - 0.963 uA, ff_cold
     - 1.01 uA
     - 1.22 uA, ff_hot
     - at most 5 mA
     - extracted
   * - peak clamp current, 0.2 V supply step with 10 ns edges
     - 78.2 uA, ff_cold
     - 82.5 uA
     - 86.7 uA, ss_hot
     - at most 5 mA
     - extracted
   * - supply-to-ground leakage, 1.8 V, 27 C
     - 1.42 nA
     - 1.42 nA
     - 1.42 nA
     - at most 200 nA
     - extracted
   * - supply-to-ground leakage, 1.98 V, 85 C
     - 92.7 nA
     - 
     - 92.7 nA
     - at most 20000 nA
     - extracted, ff_hot
   * - pad leakage into the signal path, pad at half supply
     - 0.0421 nA, every corner
     - 0.0421 nA
     - 0.0421 nA, every corner
     - at most 1 nA
     - extracted
   * - worst protected supply over the six TLP stress modes, typical corner
     - 2.11 V
     - 2.11 V
     - 2.11 V
     - at most 4 V
     - extracted
   * - worst protected supply over the six TLP stress modes
     - 1.98 V, ff_cold
     - 2.11 V
     - 2.25 V, ss_hot
     - at most 4 V
     - extracted
   * - model peak clamp voltage against transistors, 1.33 A TLP
     - 0.036 %
     - 0.036 %
     - 0.036 %
     - at most 10 %
     - model against extracted
   * - protected supply, 1.2 ns TLP with 100 ps rise (stretch)
     - 3.32 V, ff_cold
     - 3.61 V
     - 3.82 V, ss_hot
     - at most 5 V
     - extracted
   * - capacitance the cell adds to the pad, extracted (stretch)
     - 0.906 pF, ff_cold
     - 0.988 pF
     - 1.07 pF, ss_hot
     - at most 1.5 pF
     - extracted

.. end generated electrical

Each drawn leaf also meets its own row, loaded by its next stage, in its own
configuration (``signoff run signoff/CELL.toml``, extracted), and the
assembled cell meets its capacitance row on its flat extraction, bond pad and
routes included (``signoff run signoff/ain_pad_cell.toml``):

.. generated blocks

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 16 16

   * - Block characteristic
     - Min
     - Typical
     - Max
     - Limit
   * - Detector time constant, inverter on TRIG
     - 912 ns, ff_cold
     - 1168 ns
     - 1464 ns, ss_hot
     - at least 500 ns
   * - Supply in the first 2 ns of the TLP, drawn inverter
     - 1.4 V, ff_hot
     - 1.54 V
     - 1.64 V, ss_cold
     - at most 3 V
   * - Clamp unit drop at 150 mA, gate on drain
     - 1.98 V, ff_cold
     - 2.11 V
     - 2.26 V, ss_hot
     - at most 2.5 V
   * - Capacitance the drawn primary diodes add to PAD at half supply
     - 0.808 pF, ff_cold
     - 0.886 pF
     - 0.965 pF, ss_hot
     - at most 1.2 pF
   * - CORE above VDD with 1 mA through R_ser
     - 0.729 V, ff_hot
     - 0.875 V
     - 0.983 V, ss_cold
     - at most 1 V
   * - Capacitance the whole drawn cell adds to PAD, bond pad included
     - 0.907 pF, ff_cold
     - 0.989 pF
     - 1.07 pF, ss_hot
     - at most 1.5 pF

.. end generated blocks

Stress modes
------------

The six TLP stress modes of the whole cell, each at the rated pulse, from the
``modes`` bench of the same run. Every mode delivered at least 1.41 A. DS-
is given as a magnitude.

.. generated modes

.. list-table::
   :header-rows: 1

   * - Mode
     - Stressed
     - Grounded
     - Path
     - Supply, tt
     - Supply, worst
   * - PS
     - PAD +
     - VSS
     - D_up, rails, clamp
     - 2.05 V
     - 2.17 V, ss_hot
   * - NS
     - PAD -
     - VSS
     - D_dn
     - 0.38 V
     - 0.43 V, ss_hot
   * - PD
     - PAD +
     - VDD
     - D_up
     - 0.55 V
     - 0.61 V, ss_cold
   * - ND
     - PAD -
     - VDD
     - clamp, then D_dn
     - 2.05 V
     - 2.17 V, ss_hot
   * - DS+
     - VDD +
     - VSS
     - clamp
     - 2.11 V
     - 2.25 V, ss_hot
   * - DS-
     - VDD -
     - VSS
     - clamp drain junctions
     - 1.37 V
     - 1.42 V, ss_cold

.. end generated modes

Further stress modes
--------------------

Beyond the six TLP modes of the specification, the cell is zapped as pads
are qualified and used. The human-body model (HBM) is the network of the
ESDA/JEDEC joint standard for human-body-model testing, 100 pF charged to
2 kV behind 1.5 kohm, with 7.5 uH in series and 1 pF across the socket,
which are the tester parasitics commonly used to reproduce its waveform.
Into a short it gives a 1.22 A peak, an 8.6 ns rise and a 150 ns decay,
inside the standard's 2 kV window (1.20 to 1.48 A, 2 to 10 ns, 130 to
170 ns), and that check is itself a row, so a wrong source fails. The cell
is zapped pad positive and negative to VSS and VDD positive to VSS, with
the unstressed pin floating as in the TLP benches.

The pin-to-pin mode puts two cells on shared rails, drives the 1.33 A TLP
into one pad and grounds the other, with both supplies floating. The pulse
crosses D_up of the first cell, both rail clamps side by side and D_dn of
the second, so VSS rides about 3.5 V above the grounded pad. The input
gates are taken against their own VSS. The path holds two diodes and two
wells, so the stressed pad reaches 10.6 V at ss_hot, and this bench's source
is 81.5 V (1.33 A x 50 ohm + 15 V) to keep the rated current. The two cells
are identical, so a negative pulse into one pad is the mirror image of a
positive one into the other, which a run at tt confirmed, and the bench
drives one polarity.

The powered mode zaps PAD to VSS while the cell runs from the corner's
supply. The supply is a regulator that can only source, behind 1 ohm and
10 nH, with 1 nF on VDD and a 1 mA core load. An ideal source would sink the
pulse and hold VDD near 3.2 V with no clamp at all. The pulse starts once
TRIG has settled within 5 mV of VDD, and the bench prints the clamp's own
current from the drop across its VDD strap.

.. generated stress

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 14 14 14

   * - Characteristic
     - Min
     - Typical
     - Max
     - Limit
     - Source
   * - HBM source at 2 kV into a short: peak current
     - 1.22 A
     - 1.22 A
     - 1.22 A
     - 1.2 to 1.48 A
     - tester alone
   * - HBM source at 2 kV into a short: 10 % to 90 % rise
     - 8.64 ns
     - 8.64 ns
     - 8.64 ns
     - 2 to 10 ns
     - tester alone
   * - HBM source at 2 kV into a short: decay from the peak to 36.8 % of it
     - 150 ns
     - 150 ns
     - 150 ns
     - 130 to 170 ns
     - tester alone
   * - protected supply, 2 kV HBM pad positive to ground
     - 1.83 V, ff_cold
     - 1.89 V
     - 2.01 V, ss_hot
     - at most 4 V
     - extracted
   * - input gate, 2 kV HBM pad positive to ground
     - 2.78 V, ff_hot
     - 2.89 V
     - 2.97 V, ss_cold
     - at most 4.5 V
     - extracted
   * - input gate, 2 kV HBM pad negative to ground
     - -1.01 V, ss_cold
     - -0.968 V
     - -0.893 V, ff_hot
     - at least -1.5 V
     - extracted
   * - protected supply, 2 kV HBM supply positive to ground
     - 1.81 V, ff_cold
     - 1.89 V
     - 2.01 V, ss_hot
     - at most 4 V
     - extracted
   * - input gate, 2 kV HBM supply positive to ground
     - 1.05 V, ff_hot
     - 1.11 V
     - 1.19 V, ss_cold
     - at most 4.5 V
     - extracted
   * - rail-to-rail supply, 1.33 A TLP from one pad to another on shared rails
     - 1.5 V, ff_hot
     - 1.52 V
     - 1.64 V, ss_cold
     - at most 4 V
     - extracted
   * - highest input gate over both cells against their ground rail, pin-to-pin TLP
     - 2.38 V, ff_hot
     - 2.51 V
     - 2.6 V, ss_cold
     - at most 4.5 V
     - extracted
   * - lowest input gate over both cells against their ground rail, pin-to-pin TLP
     - -1.03 V, ss_cold
     - -0.995 V
     - -0.923 V, ff_hot
     - at least -1.5 V
     - extracted
   * - protected supply, 1.33 A TLP pad to ground on a powered cell
     - 2.92 V, ss_hot
     - 3.12 V
     - 3.29 V, ff_cold
     - at most 4 V
     - extracted
   * - input gate, 1.33 A TLP pad to ground on a powered cell
     - 3.72 V, ss_hot
     - 4.07 V
     - 4.38 V, ff_cold
     - at most 4.5 V
     - extracted

.. end generated stress

A powered cell meets the pulse with TRIG at the supply, so the inverter's
PMOS turns on only once VDD is a threshold above TRIG, and TRIG itself
rises by 0.15 to 0.25 V through the inverter's gate capacitance. The powered
supply therefore settles near TRIG plus the PMOS threshold, about 3.0 to
3.3 V, against about 2 V unpowered, and the input gate a diode drop above
it. The inverter's NMOS is kept at 2/0.18 so that it does not hold the
clamp gate down in this state (design notes). After the pulse the clamp
turns off once VDD falls within a threshold of TRIG, and the 1 nF then
discharges through the core's load alone. In a 2.5 us run of the powered
bench at tt (extracted leaves), VDD was still at 2.54 V 160 ns after the
pulse ended and came back within 10 mV of the supply 0.9 us after it, so
the core sees up to about 2.5 V for most of a microsecond. Under the
pin-to-pin pulse the grounded cell's input gate sits 1.0 V below VSS and so
about 2.5 V below its VDD at tt, which the rows against VSS do not bound.

Latch-up is not simulated. The kit's models hold no parasitic bipolar
devices, and the single inverter holds no state, so a latch-on check could
not fail.

ESD ratings
-----------

The ratings go no higher than the current that the metal, the vias and the
diode perimeter are sized for, the 1.33 A of the rated TLP, which is about
2 kV HBM. Beyond it the clamp straps would carry more than twice their
sized 133 mA a unit, and no simulation here predicts damage, because the
kit models neither snapback nor failure current. Each rating below is met
at every corner by ``signoff run signoff/ain_pad.toml`` on the extracted
leaves, with the worst figures of that run. The limits are the
specification's: 4.0 V on the supply and 4.5 V and -1.5 V on the input
gate.

.. generated ratings

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Stress
     - Rating
     - Supply, worst
     - Input gate, worst
     - Input gate, negative, worst
   * - HBM, PAD to VSS, both polarities
     - 2 kV
     - 2.01 V, ss_hot
     - 2.97 V, ss_cold
     - -1.01 V, ss_cold
   * - HBM, VDD to VSS
     - 2 kV
     - 2.01 V, ss_hot
     - 1.19 V, ss_cold
     - 
   * - TLP 100 ns, the six modes
     - 1.33 A
     - 2.25 V, ss_hot
     - 3.13 V, ss_cold
     - -1.03 V, ss_cold
   * - TLP 100 ns, pad to pad
     - 1.33 A
     - 1.64 V, ss_cold
     - 2.60 V, ss_cold
     - -1.03 V, ss_cold
   * - TLP 100 ns, PAD to VSS, powered
     - 1.33 A
     - 3.29 V, ff_cold
     - 4.38 V, ff_cold
     - 
   * - TLP 1.2 ns, PAD and VDD to VSS
     - 1.33 A
     - 3.82 V, ss_hot
     - 
     - 

.. end generated ratings

Simulated clamping figures
--------------------------

The figures below are how far the voltages stay within their limits, not
ratings, and no class is named for them. The largest HBM level, pad to VSS,
that keeps both the supply at 4.0 V and the input gate at 4.5 V, and the
largest 1.2 ns pulse with a 100 ps rise that keeps the supply at 4.0 V, come
from ``make records`` (transistors, extracted leaves) at every corner. The
input gate sets the HBM level at every corner.

.. generated clamping

.. list-table::
   :header-rows: 1

   * - Corner
     - HBM level, pad to ground
     - Its peak current
     - Limited by
     - 1.2 ns pulse current
     - Limited by the stress on
   * - tt
     - 4.99 kV
     - 3.04 A
     - input gate
     - 1.98 A
     - pad to ground
   * - ss_hot
     - 5.66 kV
     - 3.45 A
     - input gate
     - 1.65 A
     - supply to ground
   * - ss_cold
     - 6.29 kV
     - 3.83 A
     - input gate
     - 2.05 A
     - supply to ground
   * - ff_hot
     - 4.99 kV
     - 3.04 A
     - input gate
     - 2.05 A
     - supply to ground
   * - ff_cold
     - 5.45 kV
     - 3.32 A
     - input gate
     - 2.60 A
     - supply to ground

.. end generated clamping

Protection capacity
-------------------

The same for the 100 ns TLP: pads are compared by the largest TLP current
they carry before the protected supply reaches 4.0 V. The transistor figures below come from
``make records``, which raises the TLP source until the supply's peak
reaches 4.0 V, and the model's from ``make model``. ff_hot gives the lowest
current. D_up, its well, its contacts and the VDD rail put about 2.2 ohm
between the pad and the supply pins at tt (2.8 ohm at ss_hot), so the pad is
at 9 V at 2.4 A and at 12 V at 3.6 A. From about 10 V the lower pad diode
breaks down and takes part of the pulse straight to ground, which slows the
supply's rise above about 2.5 A. Its knee at 1 mA is lowest at the slow
corners (10.0 V at ss_hot against 11.5 V at tt and 13.7 V at ff_hot), so
ss_hot, the worst corner at the rated pulse, comes out a little above tt
here. The input gate reaches its own 4.5 V limit well before the supply
reaches 4.0 V, between 3.0 and 3.5 A, as the last column shows. These
currents lie beyond the 1.33 A that the cell is specified for, where neither
the clamp's metal nor the diodes have been checked for damage, and the lower
diode's breakdown is not a path that the cell relies on.

.. generated capacity

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply at 4.0 V, transistors
     - Supply at 4.0 V, model
     - Input gate at 4.5 V, transistors
   * - tt
     - 4.80 A
     - 4.86 A
     - 3.18 A
   * - ss_hot
     - 4.91 A
     - 4.98 A
     - 3.46 A
   * - ff_hot
     - 3.61 A
     - 3.64 A
     - 3.04 A

.. end generated capacity

Model
-----

The Python model in ``model/`` takes its parameters from block simulations
that the ``model`` bench runs at the corner that ``signoff`` sets. Its
equations are the following.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
     - Parameters, from
   * - Clamp, gate on drain
     - I = K W V_ov^alpha, V_ov = s ln(1 + exp((V - V_T) / s))
     - K, V_T, alpha, s from one extracted clamp unit's I-V; W from the netlist of ``rail_clamp``
   * - Up diode
     - V = n V_t ln(1 + I / I_S) + I R_S
     - I_S, n, R_S from the primary diodes' forward I-V
   * - Down diode, reverse
     - V_R = V_B + V_s ln(I / 1 mA) + I R_S, from PAD to ground beside the supply path
     - V_B, V_s, R_S from the primary diodes' reverse I-V
   * - Lumps
     - V_supply = V_clamp(I) + I R_rail, V_pad = V_supply + V_D(I) + I R_well
     - R_rail (the clamp's straps) and each diode's path to the supply pins (well, contacts and rail) from the resistor lines of ``ain_pad``
   * - TLP source
     - I + I_R(V_pad) = (V_source - V_pad) / 50 ohm
     - V_source and its resistance from the ``zap_ps`` deck
   * - HBM source
     - C dV_C/dt = -I, L dI/dt = V_C - R I - V_pad(I); the supply is taken at the peak of I
     - level, R, L and C from ``benches/hbm_tester.inc``; V_pad(I) from the laws above
   * - Pin to pin
     - V_pad = V_D,up(I) + I R_well,up + V_supply(I / 2) + V_D,down(I) + I R_well,down, with both clamps sharing I
     - the down diode's forward I-V like the up diode's; the source from the ``pin_to_pin`` deck
   * - Leakage
     - I(T) = I_ref (T / T_ref)^p exp(E_a / k (1 / T_ref - 1 / T)), pad = I_dn - I_up
     - I_ref, E_a, p of each side from five temperatures
   * - Added capacitance
     - C = C_w + C_j0 / (1 + V_R / phi)^m for each side, plus the pad's wire load
     - from an AC sweep of the diodes at 0 to 5 V reverse
   * - Noise
     - v_n = sqrt(4 k T R) / sqrt(1 + (2 pi f R C)^2)
     - R, C from ``.noise`` of the guard with the input gate as its load

The fits at tt (``make model``, extracted clamp unit) are the following.

.. generated fits

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Fit
     - Parameters, and the worst miss of a simulated point
   * - clamp
     - K 0.0004506 A/um, V_T 0.833 V, alpha 1.073, knee 0.077 V, worst 3.3%, unit 300 um
   * - up diode
     - I_S 3.2e-13 A, n 1.363, R_S 0.0000 ohm, worst 0.00%
   * - down diode
     - I_S 1.1e-12 A, n 1.293, R_S 0.0000 ohm, worst 0.00%
   * - down diode breakdown
     - V_B 11.507 V at 1 mA, V_s 0.0334 V, R_S 0.0000 ohm, worst 0.02%
   * - lumps
     - up well 2.1960 ohm, down well 1.9342 ohm, rails 0.1250 ohm
   * - leakage, up diodes
     - 3.374e-13 A at 27 C, E_a 0.994 eV, p 7.16, worst 0.8%
   * - leakage, down diodes
     - 1.119e-12 A at 27 C, E_a 0.388 eV, p 22.15, worst 0.6%
   * - junction up
     - C_w 146.3 fF, C_j0 201.7 fF, phi 0.677 V, m 0.329, worst 0.00%
   * - junction down
     - C_w 331.0 fF, C_j0 422.7 fF, phi 0.729 V, m 0.440, worst 0.00%
   * - noise
     - R 999.2 ohm, C 199.8 fF, worst 0.00%

.. end generated fits

The model reads the clamp width from the netlist that it simulates, so a unit
whose gate is wired elsewhere leaves the model's clamp narrower. The fitted
leakage exponent and activation energy are effective values. The kit's
diodes follow no single law of this form from -20 to 85 C, and the fit with
three free parameters meets the five simulated points within 2%. The supply
leakage is the clamp's subthreshold current, which no law of this form
fits, so it is given from transistors alone.

At each corner the model's supply on the rated pulse, beside the whole-cell
transient of the same run (``make model``, extracted leaves):

.. generated model

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, transistors
     - Supply, model
     - Error
     - Largest TLP current, model
     - Added capacitance, transistors
     - Added capacitance, model
     - Pad leakage at 85 C, transistors
     - Pad leakage at 85 C, model
     - Noise at 1 kHz, model
   * - tt
     - 2.046 V
     - 2.047 V
     - 0.04 %
     - 4.86 A
     - 0.988 pF
     - 0.988 pF
     - 0.042 nA
     - 0.032 nA
     - 4.07 nV/rtHz
   * - ss_hot
     - 2.167 V
     - 2.171 V
     - 0.18 %
     - 4.98 A
     - 1.071 pF
     - 1.071 pF
     - 0.042 nA
     - 0.032 nA
     - 4.93 nV/rtHz
   * - ss_cold
     - 2.010 V
     - 2.016 V
     - 0.26 %
     - 6.66 A
     - 1.049 pF
     - 1.049 pF
     - 0.042 nA
     - 0.032 nA
     - 3.96 nV/rtHz
   * - ff_hot
     - 2.095 V
     - 2.093 V
     - 0.07 %
     - 3.64 A
     - 0.921 pF
     - 0.921 pF
     - 0.042 nA
     - 0.032 nA
     - 4.24 nV/rtHz
   * - ff_cold
     - 1.925 V
     - 1.921 V
     - 0.20 %
     - 4.33 A
     - 0.906 pF
     - 0.906 pF
     - 0.042 nA
     - 0.032 nA
     - 3.40 nV/rtHz

.. end generated model

The specification holds the model to 10% of the transistors at typical. The
other columns are the model's own figures. The pad leakage is taken at the
corner's own supply, and the added capacitance at half of it.

The same laws predict the supply under the 2 kV HBM zap and on the flat top
of the pin-to-pin pulse (``make model``), beside the transistors of
``signoff run signoff/ain_pad.toml`` (extracted leaves). The model gives the
plateau at the HBM's peak current, while the transistors' figure is the
run's highest supply, which at ss_cold and ff_cold is the spike before the
clamp turns on, so the model reads low there.

.. generated model_modes

.. list-table::
   :header-rows: 1

   * - Corner
     - HBM peak, model
     - HBM supply, transistors
     - HBM supply, model
     - Error
     - Pin-to-pin current, model
     - Pin-to-pin supply on the top, transistors
     - Pin-to-pin supply, model
     - Error
   * - tt
     - 1.217 A
     - 1.890 V
     - 1.892 V
     - 0.1 %
     - 1.442 A
     - 1.486 V
     - 1.480 V
     - 0.4 %
   * - ss_hot
     - 1.217 A
     - 2.006 V
     - 2.012 V
     - 0.3 %
     - 1.406 A
     - 1.539 V
     - 1.533 V
     - 0.4 %
   * - ss_cold
     - 1.217 A
     - 1.968 V
     - 1.876 V
     - 4.6 %
     - 1.429 A
     - 1.477 V
     - 1.478 V
     - 0.1 %
   * - ff_hot
     - 1.218 A
     - 1.923 V
     - 1.921 V
     - 0.1 %
     - 1.456 A
     - 1.499 V
     - 1.490 V
     - 0.6 %
   * - ff_cold
     - 1.218 A
     - 1.834 V
     - 1.772 V
     - 3.4 %
     - 1.469 A
     - 1.419 V
     - 1.413 V
     - 0.5 %

.. end generated model_modes

Curves
------

Lines are the model at the corner named, and points are transistor runs
from ``make records`` (extracted leaves). The pictures are made by
``make datasheet``.

.. image:: tlp_iv.png
   :alt: TLP I-V curve, pad to ground

.. image:: zap_ps.png
   :alt: supply, input gate and clamp gate under the pad-to-ground TLP

.. image:: hbm.png
   :alt: supply, input gate and clamp gate under the 2 kV HBM zap, pad to ground

.. image:: powered.png
   :alt: supply, input gate and TRIG under the TLP on a powered cell

.. image:: leakage.png
   :alt: pad and supply leakage against temperature

.. image:: pad_cap.png
   :alt: added pad capacitance against pad voltage

.. image:: noise.png
   :alt: noise density at the input gate

Layout
------

The cell is one hard macro of 75 x 181.55 um (13,616 um^2 from LVS), drawn
by klayout.db scripts in ``layout/``: one script a leaf, and
``layout/ain_pad.py``, which places the leaves, draws the buses, the routes
and the bond pad, and writes the GDS and the LEF abstract. The bond pad is a
59 x 59 um met5 square with a 53.6 um passivation opening, over the primary
diodes at the outer edge. Below it come the guard, three rows of clamp units
(the inverter takes two slots of the first row) and the detector at the core
edge. The ten clamp units are copies of one drawn unit.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Where
   * - PAD
     - met5
     - the bond pad
   * - CORE
     - met2
     - core edge, 0.5 um wide at x = 0.4 to 0.9 um
   * - VDD
     - met5
     - both side edges, y = 43.0 to 104.6 um
   * - VSS
     - met4
     - both side edges, y = 46.0 to 105.7 um

The supply pins sit beside the clamp array on both sides, so abutted pad
cells join their rails there. The protected supply in every figure is VDD at
these pins.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Devices
   * - ``primary_diodes``
     - 71.9 x 62.0 um
     - D_up 10 and D_dn 20 stripes of 0.5 x 30.5 um between tap fingers, a double guard ring, PAD on a met4 plate
   * - ``secondary_guard``
     - 10.3 x 24.0 um
     - res_generic_po 1 kohm in two legs, d_up 2 x 16 um and d_dn 2 x 4 um in their rings
   * - ``rc_detector``
     - 67.3 x 42.7 um
     - res_high_po 310 kohm in 8 segments, cap_mim_m3_1 3.2 pF in two plates
   * - ``trigger_inverter``
     - 17.6 x 35.3 um
     - pfet_01v8 300/0.18, nfet_01v8 2/0.18
   * - ``clamp_unit``
     - 17.7 x 19.8 um
     - nfet_01v8, 20 fingers of 15/0.18 with a P+ ring

.. image:: ain_pad.png
   :alt: the assembled cell, bond pad and diodes at the top, detector at the core edge

.. image:: core.png
   :alt: the drawn core, detector, inverter and clamp unit

Limits of these figures
-----------------------

The kit models neither snapback, avalanche nor self-heating, so the clamp is
trusted only in its channel and no failure current is predicted. Extraction
is capacitance only, so the metal's resistance comes from the lumps in
``cells/ain_pad.spice``, which count the metal and the contacts of the
drawing. The kit's stress model (length of diffusion) is not
included, because Magic does not extract ``sa``, ``sb`` and ``sd``; the
design notes estimate 5% to 11% less leakage and drive with it. CDM
waveforms other than the 1.2 ns TLP of the stretch row were not simulated,
and neither was latch-up.
