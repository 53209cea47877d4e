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
     - 1.93 V, ff_cold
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
     - 1227 ns, ff_cold
     - 1679 ns
     - 2209 ns, ss_hot
     - at least 300 ns
     - extracted
   * - clamp held on after the TLP edge, 10 mismatch samples
     - 1224 ns, ff_cold
     - 
     - 1232 ns, ff_cold
     - at least 300 ns
     - extracted, 10 mismatch samples
   * - peak clamp current, 0 to 1.98 V supply ramp in 20 us
     - 0.956 uA, ff_hot
     - 1 uA
     - 1.14 uA, ss_cold
     - at most 5 mA
     - extracted
   * - peak clamp current, 0.2 V supply step with 10 ns edges
     - 78.2 uA, ff_cold
     - 82.5 uA
     - 86.8 uA, ss_hot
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
     - 0.034 %
     - 0.034 %
     - 0.034 %
     - at most 10 %
     - model against extracted
   * - protected supply, 1.2 ns TLP with 100 ps rise (stretch)
     - 3.33 V, ff_cold
     - 3.62 V
     - 3.83 V, ss_hot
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
     - 926 ns, ff_cold
     - 1182 ns
     - 1479 ns, ss_hot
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

Protection capacity
-------------------

Pads are compared by the largest TLP current they carry before the
protected supply reaches 4.0 V. The transistor figures below come from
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
     - 0.03 %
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
     - 2.011 V
     - 2.016 V
     - 0.25 %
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

Curves
------

Lines are the model at the corner named, and points are transistor runs
from ``make records`` (extracted leaves). The pictures are made by
``make datasheet``.

.. image:: tlp_iv.png
   :alt: TLP I-V curve, pad to ground

.. image:: zap_ps.png
   :alt: supply, input gate and clamp gate under the pad-to-ground TLP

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
     - pfet_01v8 300/0.18, nfet_01v8 30/0.18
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
design notes estimate 5% to 11% less leakage and drive with it. HBM and CDM
waveforms other than the 1.2 ns TLP of the stretch row were not simulated.
