Design notes
============

Each note records a failure met while building the cell, with its cause and
the fix that went in. Figures are from schematic simulations at the typical
corner unless a note says otherwise.

Kit diode series resistance
---------------------------

The first ``zap_ps`` run stopped at 0.6 ns with "timestep too small" on the
node between the lower primary diode and its pwell lump. A separate check of
the leakage bench showed a pad held at half supply through 10 kohm reading
0.81 V instead of 0.99 V, with 18 uA that no device carried.

Cause: the kit's 5 V diodes (``pd2nw_05v5`` and ``pw2nd_05v5``) carry a series
resistance of about 1e-12 ohm at our sizes, so each diode adds an internal node
with a conductance near 5e11 S. Where that node meets a resistor of ohms or
kilohms, the matrix loses all its precision, and the simulator returns currents
that are rounding noise. Raising the solver's accuracy or switching to KLU
only changed the noise.

Fix: every bench includes ``benches/kit_diodes.inc``, which sets the series
resistance of the four kit diodes of each cell instance to zero with
``altermod``. That removes the internal node and changes nothing we can
resolve. With it, the same pad reads 0.99 V and the net diode leakage is
0.18 nA at 85 C.

Supply leakage of the input device
----------------------------------

The first leakage run read 625 nA at 27 C against the 200 nA limit.

Cause: the bench's input device had its drain on ground. With CORE at half
supply its gate sat 0.9 V below its source, so its channel conducted from the
supply to ground and was counted as cell leakage.

Fix: the input device has drain, source and body on VDD in every bench, so it
is a gate load only, as the front end presents it to the pad. The cell then
leaks 1.4 nA at 27 C.

zap_fast stall
--------------

With a 2 ps print step the 100 ps edge run made no progress in 15 minutes
of CPU time, and with a 5 ps step it had not finished after 2 minutes. With a 10 ps print step the same deck finishes in
5 seconds and resolves the 47 ps peak.

Fix: ``zap_fast`` uses a 10 ps step. Its run time is part of the corner runs.

Hold figure without a gate
--------------------------

The measurement test with the clamp gate node missing still printed
``on_ns``, taken from the supply crossing alone.

Cause: the hold measure took the earlier of two events and never checked that
the clamp had come on at all.

Fix: ``on_ns`` is printed only when the clamp gate was seen above half the
supply, so a missing gate gives no figure and the run fails.

Time step collapse in modes
---------------------------

``modes`` first held six copies of the cell, one a mode, in one run. It
converged at tt, ss_hot and ff_hot, but at ss_cold the time step collapsed at
120 ns (pad positive, at the lower primary diode) and at ff_cold at 41 ps (pad
negative). Run as six separate runs of one cell, the supply-negative mode
stalled at 0.14 ns even at tt, and the pad-negative-to-supply mode at ss_cold
and ff_cold crawled for minutes at 120.1 ns, just after the pulse had fallen.

Attempts that did not fix it, in order: Gear integration, itl4 = 100, a finite
diode series resistance, a tighter reltol, a 10 ps step limit, rshunt and a
10 fF cshunt on the six-copy deck; then, on the separate runs, reltol = 1e-4
(the supply-negative mode finished at tt, but pad negative then stalled at
ss_cold), Gear again (worse), the pad's spreading resistance moved into the
diode's own ``rs`` (no change), and 0.5 to 2 pF of tester capacitance on the
floating pin (the crawls on the schematic finished, and pad negative then
crawled at tt on the extracted core).

Cause: every stall sat where the lower primary diode, a ``pw2nd_05v5``, was
near 0.1 V forward, early on the edge or on the recovery after the pulse (the
pad at -0.10 V against a grounded well in both crawls). A lone 600 um^2
``pw2nd_05v5`` driven through 50 ohm by the TLP ramp stalls at 41 ps with a
1 ps step, at every temperature, and runs with its sidewall capacitance set to
zero. ngspice's diode load code builds the sidewall depletion charge above
fcs*php from the bottom junction's F1 constant instead of the sidewall's own.
With the model's php of 0.2 V and mjsw of 0.0009 that is a step of about
0.32 V times the sidewall capacitance at fcs*php = 0.1 V, and no time step is
small enough to cross it.

Fix: ``benches/kit_diodes.inc`` raises php of both ``pw2nd_05v5`` diodes to
10 V. With mjsw that small the sidewall capacitance is flat, so it moves by
less than 1% from -12 V to +1 V, while the broken branch starts at 5 V
forward, out of reach. ``modes`` is now a command bench that runs the six
modes as separate ngspice runs of one cell, and all six converge at every
corner, on the schematic and on the extracted core, with the floating pins at
1 Gohm alone. ``pd2nw_05v5`` has the same fault with a step of 0.04 V times
its sidewall capacitance at 0.37 V forward. No run has stalled on it, and
because its mjsw of 0.30 is not flat, we leave it as the kit gives it.

altermod takes one parameter
----------------------------

The first version of the php fix wrote ``altermod ... rs=0 php=10`` on one
line, and the supply-negative mode still stalled at tt on the extracted core.

Cause: ngspice's ``altermod`` applies only the first parameter of a line and
ignores the rest without a warning. ``showmod`` on the diode instance showed
rs at 0 and php still at 0.2 V.

Fix: one ``altermod`` line a parameter in ``benches/kit_diodes.inc``.

Detector wiring on TRIG
-----------------------

The hold time at ff_cold is 1227 ns on the extracted core against 1164 ns on
the schematic (``make corners``, both views), 5% longer.

Cause: the extraction puts 146 fF of wiring from TRIG to VSS (the met4 top
plates and their strap), 4.6% on top of the 3.2 pF of C_det. The detector's
resistors are the same in both views: the schematic names
``res_high_po_0p35``, the kit's wrapper of ``res_high_po`` at w = 0.35 um that
Magic extracts, and one segment simulates at 38.8 kohm under either name.

Fix: none needed, because the longer hold only adds margin and the extracted
view is the one signed off. The detector's own row (``tau``) is judged on the
extracted netlist.

Separate mismatch draws
-----------------------

``clamp_unit`` is written one instance a finger and ``rc_detector`` one
instance a segment, and the extracted netlists keep them apart (20 devices a
unit and 8 resistors, no ``m``). One ``signoff sim`` of a probe deck on the
extracted core at ff_cold with three mismatch samples printed the threshold
shift (delvto) of all 200 clamp fingers and the body resistance of the 8
segments. Within one sample the fingers spread with a sigma of 2.7 to 3.0 mV
(from -29 mV to -12 mV around the corner's -20 mV), and the segments by 0.33%
to 0.83% (33.3 to 34.2 kohm). A shared draw would give no spread within a
sample.

Stress model left out
---------------------

No MOS carries ``sa``, ``sb`` or ``sd``, because Magic does not extract them,
so the kit's stress model (length of diffusion) is left out of every run. To
size the omission, the clamp fingers got their own diffusion ends from the
drawing (sa from 0.58 um to 15.02 um along the row, sb the other way) and the
inverter's two rows sa = sb = 0.48 um, sd = 0.58 um, in copies of the
schematics. One ``signoff sim`` each, on the schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Without
     - With
   * - ``leak`` supply leakage
     - ff_hot
     - 92.2 nA
     - 81.8 nA
   * - Inverter PMOS current, gate and drain at the rails
     - tt
     - 43.95 mA
     - 41.56 mA
   * - Inverter PMOS current, gate and drain at the rails
     - ss_cold
     - 24.52 mA
     - 22.60 mA
   * - ``edge`` supply in the first 2 ns
     - ss_cold
     - 1.643 V
     - 1.662 V

The stress model lowers both leakage and drive by 5% to 11%, far from any
limit, so the signed-off figures leave it out and the datasheet says so.

Clamp law near threshold
------------------------

The first fit of the plain alpha-power law, I = K W (V - V_T)^alpha, to one
extracted clamp unit with its gate on its drain missed the simulated points
by 8.2% at tt, all of it below 30 mA a unit, where the law falls to zero and
the unit does not.

Cause: the plain law has a hard threshold. The TLP I-V curve starts at 0.1 A,
which is 10 mA a unit.

Fix: the overdrive is rounded with a knee, V_ov = s ln(1 + exp((V - V_T) / s)).
The fit from 5 mA a unit now meets every point within 3.3% at tt (s = 77 mV,
alpha = 1.07, V_T = 0.83 V), and the bench fails when a fit misses by more
than 5%.

Diode fixes after the analysis
------------------------------

The model's first leakage run read 62 uA of reverse current in the lower pad
diodes at 85 C, against 0.76 nA a moment later.

Cause: the deck's ``altermod`` block came after its analysis block, so the
analysis ran with the kit's 1e-12 ohm diode series resistance, whose internal
node turns nanoamps into rounding noise (see the first note).

Fix: the model bench includes ``benches/kit_diodes.inc`` ahead of every
analysis, as the whole-cell benches do. That file now takes the instances of
``primary_diodes`` and ``secondary_guard`` in ``$diode_blocks``, so the bare
blocks of the model's decks and the cells of the whole-cell benches share one
list of changes.

Variable names with a dot
-------------------------

The first version of that list wrote ``altermod $block.xup:pdiode rs=0``, and
every deck that included it printed "block.xup: no such variable", left the
kit's diodes unaltered and, in ``zap_ps``, stalled.

Cause: ngspice takes ``$block.xup`` as one variable name.

Fix: the model's suffix sits in a variable of its own, ``$block$up_model``,
as the earlier version did with ``$dut$primary_up``. ``showmod`` confirms rs
= 0 and php = 10 on the lower diode, and ``zap_ps``, ``zap_fast``, ``modes``
and ``model`` give the same figures at tt as before.

A loop variable named temp
--------------------------

The leakage deck printed "bad type given for option temp" once a pass.

Cause: the control loop's variable was called ``temp``, and ngspice takes a
shell variable of that name for the option, as a string.

Fix: the loop variable is ``celsius``, and the temperature is set with
``option temp = $celsius``. The run log is checked for any line that starts
with "Error", which now fails the bench.

Leakage under gmin
------------------

The first leakage fit gave an activation energy of 0.37 eV between -20 C and
27 C and 1.2 eV between 27 C and 85 C for the upper pad diode.

Cause: ngspice's default gmin of 1e-12 S passes 0.9 pA at the pad's 0.9 V,
more than the junction itself below 27 C (0.33 pA at 27 C, 0.08 fA at -20 C),
so the cold points measured gmin. With gmin out of the way the kit's diodes
still follow no single Arrhenius law with a T^3 factor, and the lower diode
missed that law by 18%.

Fix: the model's leakage deck lowers gmin to 1e-21 S, and the law is the
SPICE saturation-current law with its exponent free, fitted on five
temperatures. It meets every point within 1.2% at tt. The fitted exponents
(8.5 and 19) and activation energies (0.96 and 0.43 eV) are effective values,
not the kit's parameters. The ``leak`` bench keeps the default gmin, which
matters only below about 27 C, where every leakage row has a wide margin.

Kit diodes found by ngspice
---------------------------

Once the diodes and the guard are drawn, their extracted netlists name the
diodes X0, X1 and so on, so the instance paths that ``benches/kit_diodes.inc``
used to type (``.xup:pdiode``) no longer exist. A misnamed ``altermod`` is an
ngspice error, which voids the run, but a diode that is simply not named is
silent and keeps the kit's 0.6 to 1 nohm of series resistance.

Fix: the include asks ngspice for its own expanded listing (``listing e``)
and inventory, and ``benches/kit_diodes.py`` turns every element of the two
kit 5 V diode subcircuits in the listing into ``altermod`` lines, one a
parameter, which the deck then sources as an ``*ng_script``. After the
changes the deck prints ``@MODEL[rs]`` and ``@MODEL[php]`` of each diode's
model into a file, and the check counts the models that ngspice reports with
every change in effect. The run prints ``kit diodes altered: N of N`` and goes
on only when that count, the number of kit 5 V diodes in the listing and the
number of diodes in the inventory are equal. Otherwise it stops with an error.
A kit diode of another kind in the netlist, or one left out of the changes,
therefore fails the run. ``tests/test_kit_diodes.py`` runs the include on two
kit diodes, once as it is, once with a third diode of a kind it does not
change, and once with the planted patch ``tests/faults/kit_diode_left_out.patch``
that drops the first diode from the changes. The last two must stop.

Three things went wrong on the way. A shell command redirected with ``>`` in
a control block sends its output to ngspice's own redirection, which leaves
the file empty, so the script writes its files itself. A file given to
``source`` becomes a new circuit unless its first line is ``*ng_script``.
The first check compared values within 1e-9, which let the kit's own 0.6 nohm
pass as zero; zero is now exact.

``showmod`` on the first and last kit diode of the ``leak`` deck at tt, with
every diode changed by the include, shows rs = 0 and, on the pw2nd_05v5
diodes, php = 10 in both views: 32 diodes extracted (30 stripes of the
primary diodes and the guard's two) and 4 in the schematic. The run prints
``kit diodes altered: 32 of 32`` and ``4 of 4``.

Guard diode too small at the cold corners
-----------------------------------------

With d_up at 2 x 4 um, as planned, the guard's own row (CORE above VDD with
1 mA through R_ser, at most 1.0 V) gave 1.013 V at both cold corners.

Cause: the kit's pd2nw_05v5 has its high-injection knee at 4.76e-8 A/um^2,
0.38 uA for 8 um^2, so at 1 mA it runs at about 2nVt, 60 mV for each factor
of e, and its drop falls slowly with size. At -20 C and 1 mA: 2 x 4 um
1.013 V, 2 x 8 um 0.997 V, 2 x 16 um 0.979 V, 4 x 16 um 0.971 V. The plan's
hand figure of 0.95 V at -20 C was 63 mV low.

Fix: d_up is 2 x 16 um (32 um^2). The guard's row is 0.983 V at ss_cold with
its 4.1 ohm of contacts, and its pad leakage at 85 C grows from 2.8 pA to
25 pA, far under the 1 nA row.

Primary diodes over their capacitance row
-----------------------------------------

The first drawing, with 1 x 30 um stripes, extracted 0.49 pF of wiring on top
of 0.82 pF of junction at tt, 1.31 pF against the block's 1.2 pF row.

Cause: Magic charges about 40 aF per um of fringe from every PAD conductor
edge to the well, even over the stripe's own diffusion, and the sideways
coupling to the tap fingers. Over 1860 um of stripe edge, with li1 and three
metals, that adds up. Narrower metal, a larger pitch, and a met3 and met4
spine in place of the plate each left at least 0.3 pF of wiring.

Fix: stripes of 0.5 x 30.5 um. The pulse crosses at the junction's edge,
which keeps its length (620 and 1240 um), while the bottom wall sets most of
the capacitance, so the areas halve to 152.5 and 305 um^2. The forward drop
at 1.33 A moves by 1 mV on D_up and 15 mV on D_dn. The block's row is at
most 0.965 pF (ss_hot).

Contacts left out of the lumps
------------------------------

Extraction gives capacitance only, and the first lumps held metal alone. The
kit's Magic technology file gives 585 ohm for a licon on P+ diffusion and
185 ohm on N+, so the 890 P+ licons of D_up's stripes alone are 0.66 ohm,
half as much again as its well. The clamp's 3900 drain licons add 0.047 ohm
to the supply's path, and the guard's small diodes carry 4.1 and 16.1 ohm.

Fix: every lump of ``cells/ain_pad.spice`` now counts the cuts of the drawn
blocks on its path, with the kit's resistance per cut. The guard's lumps sit
in series with its supply ports, which reach only its diodes. With these
lumps and the ports of the next note, ``zap_ps`` at tt gives an input gate of
3.06 V against 2.93 V before, and ``zap_ns`` -1.00 V against -0.85 V, both
inside their limits. The heads of R_ser, 20 poly
licons of 152 ohm, add 30 ohm (3%) in the signal path, which is not
simulated: it only lowers the secondary current and raises the noise by
1.5%. The blocks' own rows take the same lumps where their bench reaches
them: the clamp unit's drop at 150 mA includes its strips and contacts
(0.63 and 0.57 ohm), 2.26 V at ss_hot against 2.08 V, and the guard's row
its d_up contacts, 0.983 V at ss_cold against 0.979 V.

Ports of the drawn cell
-----------------------

The first schematic put the VDD and VSS ports at the diodes and the rails
between them and the clamp. The drawn cell has its supply pins beside the
clamp array, where the core's rails meet it, and the guard beside the
diodes. The schematic now follows the drawing: each rail runs from the
diodes to the port, the clamp's straps hang from the port, and the guard
taps the rails beside the diodes, which is the higher supply under a
positive zap and the lower ground under a negative one.

P-well lump without a temperature coefficient
---------------------------------------------

The P-well lump of D_dn was a plain 1.83 ohm from Magic's 4.4 kohm/sq, with
no corner or temperature dependence. The kit has no model for the P-well
under a diode, but its isolated P-well resistor gives the sheet resistance
at each resistor corner and its temperature coefficients. With those the
lump runs from 0.96 ohm at ff_cold to 2.40 ohm at ss_hot. On the drawn
leaves, before the contact lumps went in, ``zap_ns`` gave an input gate of
-0.775 V (ss_hot) and -0.906 V (ff_cold) with the fixed lump, and -0.785 V
and -0.889 V with the new one, so the lump moves the negative-pulse gate by
at most 17 mV.

Assembly
--------

Four faults were met while assembling the cell, each found by DRC or LVS.
The via arrays of the side strips beside the diodes' bars and below them
overlapped (via.1a and via.2), so they are drawn as disjoint strips 0.1 um
further from the diodes' own cuts. The GATE route in the margin sat 0.275 um
from the merged 3.2 um VDD rail of rows B and C, under the 0.28 um
wide-metal spacing, and moved out by 0.05 um. The via4s at the end of the
met5 strips had 0.19 um of met5 around them (m5.3), and now keep 0.31 um.
The diodes' own 2.7 um bars carry only about 0.5 A at the route's density,
so met1 to met4 strips and a met5 strip run beside each bar, and together
they carry 1.31 A.

``signoff extract`` alone does not report the planted missing VSS strap,
because Magic joins the unit to VSS through the substrate. The full lvs
check of ``signoff run`` reports it, so that fault is judged there.

Route loads from a stale extraction
-----------------------------------

The first route loads in ``cells/ain_pad.spice`` gave PAD 52 fF to VDD and
62 fF to VSS, and the whole-cell ``pad_cap`` then read 1.14 pF at ss_hot,
0.07 pF above the assembled cell's own flat extraction.

Cause: they were taken from ``build/extracted/ain_pad.spice`` as the
assembly's first ``signoff extract`` had left it, with the diodes' first
drawing (1 um stripes) inside, less the current diodes' extraction.

Fix: the assembled cell was extracted again and the loads taken anew (PAD
23.5 fF to VDD and 21.8 fF to VSS). The whole-cell ``pad_cap`` now agrees
with the flat extraction within 2 fF at every corner.

Powered supply held up by the inverter's NMOS
---------------------------------------------

The first ``powered`` runs, with the inverter as first drawn (PMOS 300/0.18,
NMOS 30/0.18), put the supply at 3.59 V and the input gate at 4.60 V at tt,
and the gate at 4.94 V at ff_cold, so ``gate_powered`` failed at four
corners. The unpowered ``zap_ps`` gives 2.05 V and 3.06 V on the same cell.

Cause: a powered cell meets the pulse with TRIG at the supply, so the
inverter's NMOS is fully on. C_det holds TRIG while VDD rises, and the PMOS
sees only VDD less TRIG. TRIG also rises by about 13% of the supply's step
through the inverter's gate capacitance against C_det, to 2.13 V at tt. On
the flat top the two devices shared 16.6 mA and left the clamp gate at
1.81 V against 1.95 V unpowered, and at that gate the clamp only carried
the pulse with its drain at 3.57 V. The plateau also crept up by 0.14 V over
the top, because TRIG charges through R_det at about 1.4 mV/ns, which
strengthens the NMOS and weakens the PMOS. The input gate sits a diode drop
above the supply in both modes (1.01 V at tt), so it failed only because
the supply was high. At the edge the 1 nF on VDD takes the current that the
clamp does not, and the supply is already at 3.3 V 5 ns into the pulse.

Fix: the NMOS is 2/0.18 in two fingers of 1 um, drawn above the VSS bar
inside the same ring, so the cell's outline and ports did not move. The
PMOS now wins at once, and the supply stays just above TRIG plus the
PMOS threshold. Extracted, the powered supply and gate are 3.12 V and
4.07 V at tt and 3.29 V and 4.38 V at ff_cold. The unpowered rows did not
move, because the NMOS is off while TRIG is low. The hold time grew, from
1227 ns to 1846 ns at ff_cold, because the weaker NMOS pulls the clamp gate
down later as TRIG charges, and the 0.2 V step, the power-up ramp and both
leakage rows read as before. Other changes were tried on the schematic and
set aside. A 4/0.18 NMOS gave 4.47 V at ff_cold, too close to the limit. A
long NMOS (30/2.7 and 30/4) gave 4.53 V and 4.49 V, worse than the narrow
one, because it is stronger and loads TRIG more. A low-threshold PMOS
(pfet_01v8_lvt 300/0.35) brought the gate down to 3.98 V but leaked through
the weak NMOS into the clamp, 313 nA at tt and 60 uA at ff_hot, against the
200 nA and 20 uA rows. The floor left is TRIG plus the PMOS threshold, about
3.0 V, which no width of the NMOS removes.

Pin-to-pin source short of the rated current
--------------------------------------------

With the 76.5 V source of the other zap benches, ``pin_to_pin`` delivered
1.317 A at ss_hot, so its figures were withheld and the run failed.

Cause: the 76.5 V keeps 1.33 A while the stressed pin stays under 10 V. In
the pin-to-pin path the pulse crosses D_up of one cell and D_dn of the
other, each with its well and contacts, and pad1 sits at 10.6 V at ss_hot,
where the P-well lump is largest.

Fix: the pin-to-pin source is 81.5 V (1.33 A x 50 ohm + 15 V). It delivers
1.41 A at ss_hot and 1.44 to 1.47 A at the other corners.

Reversed pulse read as a pass
-----------------------------

The TLP benches took ``current_a`` as the magnitude of the delivered
current. On a stand-in with the pulse reversed, ``zap_ps`` printed 1.37 A
and a supply peak of 0.0 V, which would meet a maximum row.

Fix: every TLP bench takes the current with the sign of its own pulse, so
a reversed pulse gives a negative ``current_a`` and no other figure
(``test_reversed_pulse_gives_no_figure``, ``test_mode_current_against_the_pulse_is_negative``).

Fast spikes in the HBM and pin-to-pin benches
---------------------------------------------

Until the clamp turns on, 0.3 to 0.4 ns after the relay closes, the HBM
tester charges the supply at about 15 V/ns, and at ss_cold and ff_cold that
spike is the supply's peak. A 20 ps step read it 1.4% low at tt and a 1 ns
step 5.6% low. The HBM benches run the first 3 ns at 5 ps and the whole
discharge to 2 us with steps of up to 1 ns, and each figure is the worse of
the two runs. The pin-to-pin supply spikes 0.8 ns into the edge, and one
20 ps run of the whole pulse took 18 to 28 s, near the 30 s a bench may
take. It now runs the first 20 ns at 20 ps and the whole pulse at 100 ps,
14 to 20 s a corner, and a stand-in spike that only the 20 ps run sees
checks that the edge run is used.

Plot variables in an ngspice condition
--------------------------------------

The first two-run ``pin_to_pin`` failed at every corner with "vector
{tran1}.edge_end is not available", although its figures were printed.
ngspice does not resolve a vector of another plot inside an ``if``
condition, and ``signoff`` voids a run whose log has that warning. The
deck now copies the vector with ``let`` first and tests the copy.

Break-before-make by skew alone
-------------------------------

The first pre-driver of ``dio_pad``'s output driver had no gap of its own.
Each NAND and NOR was followed by inverters sized so that the edge which
turns a final device off is three to four times faster than the edge which
turns it on. Shoot-through was about 1.4% of the load's charge, but the same
driver with every skew reversed reached only 1.6%, so the planted fault of a
reversed break-before-make could not fail the row.

Cause: the 15 pF on the pad holds the drain of the device being turned off
near its source during the first part of the edge, so an overlap of the two
gates drew almost no current. The skew only set how fast the gates moved,
not whether both devices could be on at once.

Fix: each leg's NAND and NOR take A and a copy of A delayed by three
inverters at L = 0.3 um. A device turns on only when both copies agree and
turns off at either, so every output edge starts with both devices off for
0.42 ns at tt (0.28 ns at ff_cold, 0.67 ns at ss_cold). A to PAD grows by
about 0.5 ns, to 2.34 ns at ss_cold against the 3 ns row. With the gating
reversed, the ``break_before_make_reversed`` fault gives 18.4% to 20.2% at
the five corners, against the 10% row (``signoff run`` of the faults check
on a development configuration with the same rows).

Idle supply current of the pre-driver
-------------------------------------

With the first output driver in place, ``dio_idle`` read 1.50 uA at ff_hot
against the 1 uA row (IE low, PAD at half the supply), while a stand-in
driver gave 0.10 uA.

Cause: the thin-oxide PMOS of the pre-driver were 0.15 um long. Off with
1.98 V across it at ff, 85 C, a pfet_01v8 leaks 4.8 nA per um at 0.15 um
and 0.04 nA per um at 0.18 um, and the off PMOS of the gate drivers add up
to tens of microns.

Fix: every thin-oxide PMOS of the driver and the receiver is 0.18 um long,
for about 6% less drive. ``dio_idle`` at ff_hot then reads 0.11 uA, and the
delays and the disable time at ss_hot move by 0.1 ns or less (disable 2.68 ns
against 3 ns).

Schmitt falling threshold at slow and cold
------------------------------------------

Once the receiver's devices lost the stress model's ``sa``, ``sb`` and
``sd`` (like the rest of the project's schematics, because Magic does not
extract them), ``dio_schmitt`` at ss_cold gave a falling threshold of
0.352 VDD against the 0.35 VDD row, and narrowing the feedback PMOS p3 to
the least width moved it only to 0.354 VDD.

Cause: while the Schmitt's output is low, p3 pulls the middle node of the
PMOS stack down to about one threshold above VSS, and at ss_cold that
threshold is largest. The input must then fall that much further before p2
turns on.

Fix: p3 is 0.42/0.5 um, and the NMOS feedback n3 grew from 0.42 to 0.70 um
to keep the hysteresis at fast and hot. Over the five corners the rising
threshold is at most 0.621 VDD (ss_cold), the falling at least 0.388 VDD
(ss_cold) and the hysteresis at least 0.245 V (ff_hot).

Drivers' share of the zap current
---------------------------------

The g5v0d10v5 cards put a fixed 50 ohm body network in every instance, so
the final stage's share of a pad pulse depends on how many instances it is
written as. The stage is written one instance a finger (70 PMOS and 24 NMOS
fingers), and each leg's well reaches its rail through a lump computed from
the rows its netlist implies (``cells/dio_pad.spice``): 60 and 27 ohm for
the PMOS legs' N-well and 184 and 123 ohm for the NMOS legs' P-well at
typical, with the well lumps' corners and temperature coefficients.

``make dio_share`` runs ``zap_ps`` and ``zap_ns`` at every corner with the
lumps in place and with them shorted (driver and receiver as schematic, the
shared leaves extracted). The share is the final stage's strap current over
the pulse current, in percent, for the driver off, its PMOS on and its NMOS
on.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - ``zap_ps``, lumps in place
     - 22.5 / 28.9 / 24.3
     - 23.3 / 29.4 / 25.3
     - 24.1 / 31.1 / 26.0
     - 20.8 / 26.3 / 22.6
     - 22.1 / 28.6 / 23.8
   * - ``zap_ps``, lumps shorted
     - 58.8 / 59.8 / 59.6
     - 63.4 / 64.2 / 64.0
     - 62.7 / 63.8 / 63.3
     - 54.3 / 55.3 / 55.2
     - 54.3 / 55.7 / 55.2
   * - ``zap_ns``, lumps in place
     - 6.4
     - 8.0
     - 6.7
     - 6.1
     - 5.5
   * - ``zap_ns``, lumps shorted
     - 46.1
     - 55.1
     - 47.4
     - 44.0
     - 37.3

Under NS the share is the same in all three states, because the
pre-driver is unpowered and the NMOS drains conduct as diodes. Under PS the
PMOS carries a share even when it is off, because its channel conducts in
reverse once PAD is above VDD. With the lumps shorted at tt the PMOS takes
60 %, not the 77 % that the plan's hand estimate gave, because the netlist
has 70 fingers (not 73) and the 0.61 ohm of source contacts lies in series.

The drain metal, contacts and tap rings are sized for the larger share,
with the lumps shorted at ss_hot: 0.85 A through the PMOS under PS and
0.73 A through the NMOS under NS. At 2.25 mA a licon, the 12 NMOS drain
strips of 8 um need 27 licons each, where one column on a 0.58 um strip
holds 23, which the drawing answers with two columns (below).

With the driver and the receiver drawn and extracted, ``make dio_share``
gives the table below. The well and strap lumps now come from the drawn
rows, the straps carry the side buses that the driver's current runs down
from its band beyond the bond pad, and a 0.37 ohm lump holds the drains'
contacts. Each of these lowers the share against the schematic's, most
with the lumps shorted, so the sizing above stays on the safe side.

.. list-table::
   :header-rows: 1

   * - Run, drawn driver
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - ``zap_ps``, lumps in place
     - 19.9 / 26.1 / 21.7
     - 20.9 / 26.9 / 22.9
     - 21.6 / 28.4 / 23.5
     - 18.0 / 23.2 / 19.8
     - 19.1 / 25.4 / 20.8
   * - ``zap_ps``, lumps shorted
     - 49.2 / 50.1 / 50.0
     - 54.3 / 54.9 / 55.0
     - 53.1 / 54.1 / 53.8
     - 44.9 / 45.6 / 45.7
     - 44.5 / 45.6 / 45.4
   * - ``zap_ns``, lumps in place
     - 6.1
     - 7.6
     - 6.3
     - 5.8
     - 5.1
   * - ``zap_ns``, lumps shorted
     - 40.1
     - 49.0
     - 41.3
     - 38.1
     - 31.7

The NMOS share with the lumps in place stays near the schematic's 5.5 to 8 %, so
the isolated P-wells extract as nets of their own. The largest shorted
shares are now 0.73 A through the PMOS and 0.65 A through the NMOS.

The digital pad drawn
---------------------

The driver's drawn delay chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``output_driver`` drawn and extracted, ``a_to_pad_fall_ds_high`` read
3.05 ns at ss_cold against its 3 ns limit (2.55 ns on the schematic).

Cause: the extraction puts 74 fF on the boost PMOS gate and 36 fF on the
base one, where the schematic had estimated 12 and 8 fF, and the drawn
wiring of the delay chain slows the delayed copy of A. A falling PAD waits
for the delayed copy to turn the PMOS off before the NMOS turns on, so the
whole extra delay lands on that edge.

Fix: the three delay inverters went from L = 0.3 to 0.2 um. The drawn gap
between the two copies of A is now 0.37 ns rising and 0.41 ns falling at tt,
against 0.32 and 0.41 ns on the schematic, and the edge reads 2.71 ns at
ss_cold and ss_hot (``signoff run signoff/dio_pad.toml``, all seven leaves
extracted). Shoot-through stays at 2.47 % or less.

NMOS drain contacts
~~~~~~~~~~~~~~~~~~~

One licon column on an 8 um NMOS drain strip holds 23 cuts where the
shorted share of a pad-negative pulse (0.73 A over 12 strips) needs 27.
Lengthening the fingers to 10 um would not fit the 29 um band beside the
2 um spacing between high-voltage wells, so the NMOS drain strips are 0.62 um
wide with two columns, 46 licons each. The sources keep one column, because
the channel carries at most about 0.1 A of a pulse and the rest leaves
through the wells.

The driver's pins and the assembly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing of the driver brought A, OE and DS out as met1 pins on
its left edge, fed by met2 lines along its bottom. In the 75 um cell that
leaves 0.5 um beside the driver, room for one track, and the three lines
shield each other from below. The pins now sit on the driver's bottom edge
at the foot of each input's climb to its track, where the three tracks come
in under the driver from the cell's left margin. The drawing and its LVS
are otherwise unchanged.

The same margin carries the core signals past the diodes. ``ain_pad``'s VSS
side bus gives up 0.98 um of met2 there in ``dio_pad`` (27 mA of the 1.33 A
it is sized for, and 0.8 mohm on its rail lump, which the netlist leaves out
as too small to move any figure). The spacing is 0.28 um and not 0.14 um,
because the bus is wider than 3 um.

The driver's well current
~~~~~~~~~~~~~~~~~~~~~~~~~

The zap benches show that the final stage's sources carry at most 0.33 A of
a pulse (``zap_ps`` at ss_hot with the PMOS on), and the rest of its share
leaves through the wells and their tap rings. The rings' licons are sized
for the shorted share (470 on N+ and 408 on P+ against 378 and 324 needed),
but their met1 and met2 are as wide as the taps and carry only 16 to 35 mA
to a leg's port. That is enough while the well lumps hold the well current
to tens of milliamps, and not for the shorted bound, which sends most of the
0.85 A (PMOS) or 0.73 A (NMOS) through the wells. The rings would need wide
metal over their whole length with the port fed from many points. This
stays open in ``signoff/pending``.

The receiver's pulls
~~~~~~~~~~~~~~~~~~~~

Each 49 um pull resistor is drawn as two 24.5 um stripes joined at their
heads, so it carries four heads instead of two. The pulls rose by about
1 kohm, to 57.1 and 53.4 kohm at tt (``dio_pulls``, receiver extracted),
well inside the 25 to 100 kohm rows.
