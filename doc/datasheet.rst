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
with the detector, the inverter and the clamp unit simulated from their
extracted netlists (capacitance only), and the primary diodes, the guard and
the rails between blocks as schematic with estimated wire loads. The model's
row compares the Python model with the same extracted netlists.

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
     - 1.91 V, ff_cold
     - 2.08 V
     - 2.27 V, ss_hot
     - at most 4 V
     - extracted core
   * - protected supply, positive TLP supply to ground
     - 1.94 V, ff_cold
     - 2.13 V
     - 2.34 V, ss_hot
     - at most 4 V
     - extracted core
   * - input gate, positive TLP pad to ground
     - 2.84 V, ff_hot
     - 2.93 V
     - 2.99 V, ss_cold
     - at most 4.5 V
     - extracted core
   * - input gate, negative TLP pad to ground
     - -0.905 V, ff_cold
     - -0.857 V
     - -0.775 V, ss_hot
     - at least -1.5 V
     - extracted core
   * - clamp held on after the TLP edge (binds at fast)
     - 1227 ns, ff_cold
     - 1674 ns
     - 2198 ns, ss_hot
     - at least 300 ns
     - extracted core
   * - clamp held on after the TLP edge, 10 mismatch samples
     - 1220 ns, ff_cold
     - 
     - 1230 ns, ff_cold
     - at least 300 ns
     - extracted core, 10 mismatch samples
   * - peak clamp current, 0 to 1.98 V supply ramp in 20 us
     - 0.887 uA, ff_hot
     - 0.932 uA
     - 1.07 uA, ss_cold
     - at most 5 mA
     - extracted core
   * - peak clamp current, 0.2 V supply step with 10 ns edges
     - 63.8 uA, ff_cold
     - 68.3 uA
     - 72.7 uA, ss_hot
     - at most 5 mA
     - extracted core
   * - supply-to-ground leakage, 1.8 V, 27 C
     - 1.41 nA
     - 1.41 nA
     - 1.41 nA
     - at most 200 nA
     - extracted core
   * - supply-to-ground leakage, 1.98 V, 85 C
     - 92.7 nA
     - 
     - 92.7 nA
     - at most 20000 nA
     - extracted core, ff_hot
   * - pad leakage into the signal path, pad at half supply
     - 0.178 nA, every corner
     - 0.178 nA
     - 0.178 nA, every corner
     - at most 1 nA
     - extracted core
   * - worst protected supply over the six TLP stress modes
     - 2.13 V
     - 2.13 V
     - 2.13 V
     - at most 4 V
     - extracted core
   * - worst protected supply over the six TLP stress modes
     - 1.94 V, ff_cold
     - 2.13 V
     - 2.34 V, ss_hot
     - at most 4 V
     - extracted core
   * - model peak clamp voltage against transistors, 1.33 A TLP
     - 0.056 %
     - 0.056 %
     - 0.056 %
     - at most 10 %
     - model against extracted core
   * - protected supply, 1.2 ns TLP with 100 ps rise (stretch)
     - 3.34 V, ff_cold
     - 3.68 V
     - 3.88 V, ss_hot
     - at most 5 V
     - extracted core
   * - capacitance the cell adds to the pad, extracted (stretch)
     - 0.751 pF, ff_cold
     - 0.896 pF
     - 1.04 pF, ss_hot
     - at most 1.5 pF
     - extracted core

.. end generated electrical

Each drawn block also meets its own row, loaded by its next stage, in its own
configuration (``signoff run signoff/CELL.toml``, extracted):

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
     - 1.8 V, ff_cold
     - 1.93 V
     - 2.08 V, ss_hot
     - at most 2.5 V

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
     - 2.08 V
     - 2.27 V, ss_hot
   * - NS
     - PAD -
     - VSS
     - D_dn
     - 0.20 V
     - 0.21 V, ff_cold
   * - PD
     - PAD +
     - VDD
     - D_up
     - 0.42 V
     - 0.49 V, ss_cold
   * - ND
     - PAD -
     - VDD
     - clamp, then D_dn
     - 2.08 V
     - 2.28 V, ss_hot
   * - DS+
     - VDD +
     - VSS
     - clamp
     - 2.13 V
     - 2.34 V, ss_hot
   * - DS-
     - VDD -
     - VSS
     - clamp drain junctions
     - 1.39 V
     - 1.44 V, ss_cold

.. end generated modes

Protection capacity
-------------------

Pads are compared by the largest TLP current they carry before the
protected supply reaches 4.0 V. The transistor figures below come from
``make records``, which raises the TLP source until the supply's peak
reaches 4.0 V, and the model's from ``make model``. ff_hot gives the lowest
current. Near 3.6 A the pad reaches 10 to 11 V, where the lower pad diode
breaks down and takes part of the pulse straight to ground. Its knee at
1 mA is lowest at the slow corners (9.9 V at ss_hot against 11.5 V at tt and
13.7 V at ff_hot), so ss_hot, the worst corner at the rated pulse, comes out
a little above tt here. The input gate reaches its own 4.5 V limit a little
before the supply reaches 4.0 V, as the last column shows. These currents
lie beyond the 1.33 A that the cell is specified for, where neither the
clamp's metal nor the diodes have been checked for damage.

.. generated capacity

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply at 4.0 V, transistors
     - Supply at 4.0 V, model
     - Input gate at 4.5 V, transistors
   * - tt
     - 3.79 A
     - 3.82 A
     - 3.50 A
   * - ss_hot
     - 3.83 A
     - 3.88 A
     - 3.70 A
   * - ff_hot
     - 3.56 A
     - 3.58 A
     - 3.45 A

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
     - R_rail and both well lumps from the resistor lines of ``ain_pad``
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
     - I_S 3.21e-13 A, n 1.363, R_S 0.0000 ohm, worst 0.00%
   * - down diode breakdown
     - V_B 11.485 V at 1 mA, V_s 0.0334 V, R_S 0.0000 ohm, worst 0.02%
   * - lumps
     - up well 1.4167 ohm, down well 1.8300 ohm, rails 0.1401 ohm
   * - leakage, up diodes
     - 3.268e-13 A at 27 C, E_a 0.957 eV, p 8.47, worst 1.2%
   * - leakage, down diodes
     - 1.704e-12 A at 27 C, E_a 0.431 eV, p 19.23, worst 1.0%
   * - junction up
     - C_w 9.1 fF, C_j0 290.7 fF, phi 0.671 V, m 0.335, worst 0.00%
   * - junction down
     - C_w 71.7 fF, C_j0 820.9 fF, phi 0.729 V, m 0.440, worst 0.00%
   * - noise
     - R 999.2 ohm, C 176.7 fF, worst 0.00%

.. end generated fits

The model reads the clamp width from the netlist that it simulates, so a unit
whose gate is wired elsewhere leaves the model's clamp narrower. The fitted
leakage exponent and activation energy are effective values. The kit's
diodes follow no single law of this form from -20 to 85 C, and the fit with
three free parameters meets the five simulated points within 2%. The supply
leakage is the clamp's subthreshold current, which no law of this form
fits, so it is given from transistors alone.

At each corner the model's supply on the rated pulse, beside the whole-cell
transient of the same run (``make model``, extracted core):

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
     - 2.084 V
     - 2.085 V
     - 0.06 %
     - 3.82 A
     - 0.896 pF
     - 0.896 pF
     - 0.178 nA
     - 0.172 nA
     - 4.07 nV/rtHz
   * - ss_hot
     - 2.272 V
     - 2.277 V
     - 0.20 %
     - 3.88 A
     - 1.043 pF
     - 1.043 pF
     - 0.178 nA
     - 0.172 nA
     - 4.93 nV/rtHz
   * - ss_cold
     - 2.042 V
     - 2.047 V
     - 0.26 %
     - 5.12 A
     - 1.003 pF
     - 1.003 pF
     - 0.178 nA
     - 0.172 nA
     - 3.96 nV/rtHz
   * - ff_hot
     - 2.131 V
     - 2.130 V
     - 0.04 %
     - 3.58 A
     - 0.778 pF
     - 0.778 pF
     - 0.178 nA
     - 0.172 nA
     - 4.24 nV/rtHz
   * - ff_cold
     - 1.907 V
     - 1.904 V
     - 0.18 %
     - 4.47 A
     - 0.751 pF
     - 0.750 pF
     - 0.178 nA
     - 0.172 nA
     - 3.40 nV/rtHz

.. end generated model

The specification holds the model to 10% of the transistors at typical. The
other columns are the model's own figures. The pad leakage is taken at the
corner's own supply, and the added capacitance at half of it.

Curves
------

Lines are the model at the corner named, and points are transistor runs
from ``make records`` (extracted core). The pictures are made by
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

The detector, the inverter and one clamp unit are drawn by klayout.db
scripts in ``layout/``. The ten clamp units of the rail clamp are copies of
one drawn unit. The primary diodes, the guard and the routes between blocks
are not drawn yet, so their figures come from schematics with estimated
wire loads and lumped spreading and rail resistances.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Devices
   * - ``rc_detector``
     - 67.3 x 42.7 um
     - res_high_po 310 kohm in 8 segments, cap_mim_m3_1 3.2 pF in two plates
   * - ``trigger_inverter``
     - 17.6 x 35.3 um
     - pfet_01v8 300/0.18, nfet_01v8 30/0.18
   * - ``clamp_unit``
     - 17.7 x 19.8 um
     - nfet_01v8, 20 fingers of 15/0.18 with a P+ ring

.. image:: core.png
   :alt: the drawn core, detector, inverter and clamp unit

Limits of these figures
-----------------------

The kit models neither snapback, avalanche nor self-heating, so the clamp is
trusted only in its channel and no failure current is predicted. Extraction
is capacitance only, so the metal's resistance comes from the lumps in
``cells/ain_pad.spice``. The kit's stress model (length of diffusion) is not
included, because Magic does not extract ``sa``, ``sb`` and ``sd``; the
design notes estimate 5% to 11% less leakage and drive with it. HBM and CDM
waveforms other than the 1.2 ns TLP of the stretch row were not simulated.
