Design review
=============

The plan of the cell was reviewed before any circuit existed, against the
specification alone, by working concrete cases through it by hand from the
kit's model cards. The first cut was reviewed again from its netlists,
benches and run logs, and the plan for drawing the whole cell once more
against the landed netlists. Each finding was fixed before the work went on.
The table keeps the failing case, the fix, and the run or test that covers
it, with its result. Unless a row names another run, results of rows 1 to 19
come from ``make corners`` (``signoff sim`` of every bench at every corner)
with the drawn core extracted and the diodes and guard as schematic, and
from ``signoff run signoff/ain_pad.toml`` on the same netlists. Rows 20 on
come from the same runs with all five leaves drawn and extracted, and rows
29 on from ``signoff run signoff/ain_pad.toml`` with the further stress
modes in place. Rows 33 to 37 come from the review of the digital pad's
plan, and their results from ``signoff run signoff/dio_pad.toml`` in a
clean-clone ``.ci/run`` (shared leaves extracted, driver and receiver as
schematic) and from ``make dio_share``. Rows 38 to 40 come from the review
of the plan for drawing the digital pad, and their results from the same
runs with all seven leaves drawn and extracted, from
``signoff run signoff/dio_pad_cell.toml`` on the assembled cell and from
``make dio_share`` on the drawing.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 24 34

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by, and result
   * - 1
     - high
     - A 70.5 V TLP source gives only 1.30 to 1.32 A in the pad-positive and
       pad-negative-to-supply modes, because the stressed pin is the pad, a
       diode drop above a supply near 4.0 V. Supply and gate then read 10 to
       40 mV low exactly where the rows bind.
     - The source is 76.5 V open circuit (1.33 A into 50 ohm plus 10 V). Each
       zap bench prints ``current_a`` averaged over the last 20 ns of the top
       and withholds its other figures below 1.33 A.
     - ``zap_ps``, ``zap_ns``, ``zap_ds`` and ``modes`` at every corner. The
       least current delivered is 1.41 A (pad positive, ss_hot). The
       withholding is tested by ``test_zap_ps_withholds_below_rated_current``
       and ``test_one_short_mode_withholds_the_supply``.
   * - 2
     - high
     - A turn-on budget of 1 ns lets the supply pass 4.0 V on the edge. Until
       the clamp conducts, VDD follows the source at about 7 V/ns. Slow and
       cold is the worst corner for the edge.
     - The inverter PMOS starts at 300 um, one tenth of the clamp. The gate
       budget of the plan proved wrong (row 15), so the edge is bounded by
       the supply itself.
     - ``zap_ds`` at ss_cold: 1.69 V in the first 2 ns and 2.10 V at the
       peak. The inverter's own row is row 15.
   * - 3
     - high
     - A 2 us flat top in ``hold`` ends before either end event, so the
       figure was void or just the length of the top.
     - The top is 8 us, the run stops once the supply passes 4.0 V, and no
       figure is printed unless the clamp came on and an end event followed.
     - ``hold`` at every corner: 1674 ns at tt, 1227 ns at ff_cold. Tested by
       the four ``test_hold_*`` cases.
   * - 4
     - high
     - A hold row with mismatch samples and no corners runs at typical only,
       so the every-corner hold row would lose its fast corners.
     - Two rows: ``clamp_hold`` at every corner, and ``clamp_hold_mismatch``
       with 10 samples at ff_cold.
     - ``signoff run``: ``clamp_hold`` met at all five corners,
       ``clamp_hold_mismatch`` 1220 to 1230 ns over 10 samples.
   * - 5
     - medium
     - Under supply-negative stress the current flows through the clamp's
       drain junctions. The kit puts a fixed 50 ohm body network in each
       instance, so a 20-finger device per unit would give about 5 V where
       an extracted layout gives about 1.1 V.
     - ``clamp_unit`` is written one instance a finger, and a line for this
       mode is added to the budget.
     - ``modes`` prints each mode's supply: supply negative gives 1.39 V at
       tt and 1.44 V at ss_cold on the extracted fingers, and the same within
       1 mV on the schematic. See row 14.
   * - 6
     - medium
     - Counting the rows gives 90 to 120 runs, beyond a 30-minute CI on
       2 cores at the first per-bench caps.
     - About 90 runs, each bench under 30 s at any corner, ``modes`` and
       ``model`` under 2 minutes.
     - ``modes`` takes 44 s a corner (six runs of about 7 s) and ``model``
       12 s at tt. The CI wall time is in the README.
   * - 7
     - low
     - The plan had the temperature drift of res_high_po backwards. Tau is
       shortest at ff_cold and longest at ss_hot.
     - Plan text corrected. Both corners are in the locked set.
     - ``hold`` is shortest at ff_cold (1227 ns) and longest at ss_hot
       (2198 ns). ``tau`` gives 926 ns at ff_cold and 1479 ns at ss_hot.
   * - 8
     - low
     - A 40 x 40 um MIM plate sits at the deck's 40 um plate limit and
       cannot grow.
     - C_det is two plates of 28 x 28 um.
     - ``signoff run signoff/rc_detector.toml``: zero errors in both DRC
       decks.
   * - 9
     - high
     - signoff refuses a row whose deck never uses the corner's supply
       unless the row gives a reason. The six TLP rows and
       ``powerup_clamp_current`` had none, so they could not pass.
     - The locked rows now carry their reasons, and the lock is copied
       again.
     - ``signoff run signoff/ain_pad.toml``: every row but
       ``model_agreement`` met at every corner.
   * - 10
     - high
     - ``modes`` stalled at ss_cold and ff_cold, so ``function`` had no value
       at two corners.
     - Six separate runs of one cell in a command bench, and a workaround
       for an ngspice fault in the sidewall charge of ``pw2nd_05v5`` (design
       notes, time step collapse in modes). The cell is unchanged.
     - ``function`` met at every corner: worst 2.34 V at ss_hot.
   * - 11
     - medium
     - No MOS has ``sa``, ``sb`` or ``sd``, so the kit's stress model is left
       out, and Magic does not extract them either.
     - Schematics stay without them, like the extraction. Their size was
       estimated once from the diffusion ends of the drawing.
     - Design notes, stress model left out: leakage at ff_hot 92.2 nA
       without and 81.8 nA with, inverter drive 5% to 8% lower with.
   * - 12
     - medium
     - The schematic blocks carried junction areas but no estimated wire
       loads.
     - Wire capacitance on the diode combs, the CORE route, the PAD route
       and the VDD rail, each computed in a comment, and the drawn clamp
       straps in the rail lumps. The drawn blocks carry their extraction.
     - At tt on the schematic, before and after: ``pad_cap`` 0.840 to
       0.896 pF, ``zap_fast`` 3.52 to 3.56 V.
   * - 13
     - medium
     - The planned layout fault, a missing gate contact row at one end of
       ``clamp_unit``, would pass every check, because the gate is fed from
       both ends.
     - The fault is one drain via row left out (row 16).
     - The fault's run in ``signoff/clamp_unit.toml``.
   * - 14
     - low
     - The supply-negative mode gave 1.37 V at tt on the schematic, beyond
       the plan's -1.3 V line.
     - Budget line -1.5 V, compared again on the extracted drains.
     - ``modes``: 1.39 V at tt, 1.44 V at ss_cold (extracted).
   * - 15
     - high
     - The plan's edge budget (clamp gate at 1 V within 0.3 ns of the supply
       crossing 1.5 V) fails a cell with 1.9 V of margin, and on an unloaded
       ramp would pass a much weaker one.
     - The inverter's row is the supply's peak in the first 2 ns of the real
       50 ohm TLP, with the detector and ten clamp units in place, at most
       3.0 V.
     - ``signoff run signoff/trigger_inverter.toml``: worst 1.64 V at
       ss_cold on the extracted inverter.
   * - 16
     - medium
     - A drain via row left out of the drawn unit removes 2 of 20 fingers in
       every copy, about 0.1 V on the supply, which no row catches, and kind
       models runs no LVS.
     - The layout fault lives in the unit's own configuration, where LVS
       runs, and the unit's row is its drop at 150 mA, at most 2.5 V.
     - ``signoff run signoff/clamp_unit.toml``: the fault is caught by LVS,
       and the drop is 2.08 V at ss_hot.
   * - 17
     - high
     - A model fitted on the whole-cell transient that it is compared with
       agrees with it by construction, so ``model_agreement`` would judge
       nothing.
     - The model's parameters come from block simulations only (one
       extracted clamp unit's I-V, the up diode's forward I-V, the resistor
       lines of ``ain_pad``), and the ``zap_ps`` transient enters only the
       error.
     - ``make model``: the model's supply is within 0.26% of the
       transistors' at every corner, 0.056% at tt.
   * - 18
     - medium
     - A model that takes the clamp width from the architecture (3000 um)
       keeps its plateau when units drop out of ``rail_clamp``, and half the
       clamp still meets every TLP row (3.01 V at tt), so no TLP row would
       show the slip.
     - The model reads the width from the netlist it simulates, counting the
       units that the inverter drives. The circuit fault gates units 6 to 10
       from TRIG.
     - The fault's two entries in ``signoff/ain_pad.toml``: the supply
       leakage row catches it (593 mA at tt), and the width test prints the
       model's plateau moving from 2.085 V to 3.014 V. Under the fault the
       model bench gives 3.014 V against 3.009 V from transistors.
   * - 19
     - medium
     - The junctions' reverse currents at 27 C and below are under the 1 pA
       that ngspice's default gmin passes, so a leakage law fitted to them
       fits gmin, and a single Arrhenius law with a T^3 factor missed the
       kit's pw2nd_05v5 points by 18%.
     - The model's leakage deck lowers gmin to 1e-21 S and fits five
       temperatures with the SPICE saturation-current law, whose exponent
       is left free.
     - ``model``: the fit meets every point within 1.2% at tt, and the model
       gives 0.173 nA of pad leakage at 85 C against 0.178 nA from ``leak``.
   * - 20
     - high
     - Once ``secondary_guard`` is drawn, every row simulates its extraction,
       so the reversed guard diode planted in its schematic changes nothing
       that is simulated and would be reported as not caught.
     - The reversed diode is planted in ``layout/secondary_guard.py``
       (``build = "make layout"``): CORE lands on d_up's N+ ring and VDD on
       its P+.
     - ``signoff run signoff/ain_pad.toml``: caught by ``pad_leakage``
       (36 to 37 uA at every corner). ``signoff run
       signoff/secondary_guard.toml``: caught by LVS.
   * - 21
     - high
     - An extracted diode block renumbers its devices. A misnamed alteration
       is an ngspice error, but an omitted one is silent, and a stripe left
       with the kit's series resistance turns pA leakage into rounding
       noise, so ``leak`` could pass on noise.
     - Every kit 5 V diode is taken from ngspice's own expanded listing, and
       the run stops unless the diodes whose changed values ngspice reports
       equal those of its inventory (design notes, kit diodes found by
       ngspice).
     - ``tests/test_kit_diodes.py``: a third diode of another kind, and the
       planted patch that leaves one diode out, both stop the run. Every
       bench prints ``kit diodes altered: 32 of 32`` on the drawn leaves.
   * - 22
     - medium
     - The first wire load of ``primary_diodes`` assumed a 2 um met2 spine and
       0.5 um met1 fingers, 5 to 10 times the PAD route's density at 1.33 A.
     - PAD is a met4 plate over both diodes fed by stacks over every stripe,
       and the tap fingers, bars and cuts are sized at 66 mA per um of met3,
       stated in ``layout/primary_diodes.py``. The PAD load comes from the
       extraction.
     - ``signoff run signoff/primary_diodes.toml``: DRC and LVS pass, and the
       block's capacitance row is at most 0.965 pF (ss_hot). ``pad_cap`` on
       the whole cell: 1.07 pF at ss_hot against 1.04 pF with the schematic
       diodes and their estimated loads.
   * - 23
     - medium
     - Extraction gives capacitance only, and the lumps held metal alone.
       The kit's 585 ohm for a licon on P+ makes D_up's stripe contacts
       0.66 ohm, half again as much as its well, and the guard's small
       diodes 4.1 and 16.1 ohm.
     - Every lump of ``cells/ain_pad.spice`` counts the drawn cuts on its
       path, and the schematic's ports and guard taps follow the drawing.
     - ``signoff run signoff/ain_pad.toml``: input gate 3.13 V at ss_cold
       (limit 4.5 V) and -1.03 V at ss_cold (limit -1.5 V).
   * - 24
     - low
     - The P-well lump was an ideal 1.83 ohm, with no corner or temperature
       dependence.
     - It takes the kit's isolated P-well sheet resistance and temperature
       coefficients: 0.96 ohm at ff_cold to 2.40 ohm at ss_hot.
     - ``zap_ns`` at ss_hot and ff_cold with both lumps: the gate moves by
       at most 17 mV (design notes).
   * - 25
     - low
     - The datasheet had two rows named "worst protected supply over the six
       TLP stress modes", one at typical only.
     - The typical row says so (``doc/tables.py``).
     - ``doc/test_tables.py``, ``make datasheet``.
   * - 26
     - low
     - The TLP I-V curve was drawn against the protected supply only, while
       users of ESD cells read it against the pad.
     - The curve shows the pad, the supply and the input gate against the
       current, from the model and the transistors.
     - ``make records`` and ``make datasheet``: ``doc/tlp_iv.png``.
   * - 27
     - low
     - Pad leakage reads the same at every corner without a word, because
       the kit's diode models move their capacitance with the corner but not
       their saturation current.
     - The datasheet says so beside the figure.
     - ``leak``: 0.042 nA at every corner.
   * - 28
     - low
     - ``records/`` kept its own copies of the ``zap_ps`` and ``pad_cap``
       decks.
     - ``benches/pad_cap.sp`` sweeps the pad for both, and the waveform deck
       is ``benches/zap_ps.sp`` with the table's control block, written by
       ``records/run.py``.
     - ``records/test_records.py``, ``make records``.
   * - 29
     - high
     - In the powered mode an ideal supply through 1 ohm sinks the pulse and
       holds VDD near 3.2 V with no clamp at all, so a half-on clamp passes.
       A latch-on row could not fail, because a single inverter holds no
       state and the kit has no parasitic bipolars.
     - The bench's supply is a regulator that can only source
       (``benches/regulator.inc``), behind 1 ohm and 10 nH with 1 nF and a
       1 mA load, and the pulse starts once TRIG is within 5 mV of VDD. The
       clamp's own current is printed. No latch-on row is written, and the
       datasheet says that latch-up is not simulated.
     - The planted fault ``clamp_units_removed`` (two units left) fails
       ``supply_powered`` in the faults check: 4.85 to 6.23 V at four
       corners, and at ss_hot the source delivers only 1.327 A, so that run
       gives no figure. With an ideal supply in place of the regulator, the
       same fault passed at tt with 3.29 V while the clamp carried 0.28 A
       (one ``signoff sim`` of a patched copy).
       ``test_regulator_sinks_nothing_above_its_setpoint`` and the
       regulator's other tests. ``powered`` at every corner: the clamp
       carries 1.38 to 1.39 A of the pulse.
   * - 30
     - medium
     - An ESD rating at the largest HBM level that keeps the voltage limits
       would read about 5 kV, a class the cell was not built for: the clamp
       straps would carry over twice their sized 133 mA a unit, and the pad
       would near the 10 V where D_dn breaks down.
     - The ratings go no higher than the sized current (1.33 A TLP, 2 kV
       HBM). The voltage-limited levels are given as simulated clamping
       figures, with no class named.
     - The datasheet's ESD ratings and its simulated clamping figures, from
       ``signoff run signoff/ain_pad.toml`` and ``make records``.
   * - 31
     - high
     - A powered cell meets the pulse with TRIG at the supply, so the
       inverter's NMOS (30/0.18) fought the PMOS. The powered supply sat at
       3.59 V and the input gate at 4.60 V at tt, and at 4.94 V at ff_cold,
       against the 4.5 V row.
     - The NMOS is 2/0.18, drawn inside the same ring (design notes, powered
       supply held up by the inverter's NMOS).
     - ``powered`` at every corner, extracted: supply at most 3.29 V and
       input gate at most 4.38 V, both at ff_cold. Every locked row is met,
       and the hold time at ff_cold grew from 1227 ns to 1846 ns.
   * - 32
     - medium
     - The pin-to-pin pad sits near 10.6 V at ss_hot, not 8.8 V, so the
       76.5 V source delivered 1.317 A and the bench's figures were withheld.
     - The pin-to-pin source is 81.5 V (1.33 A x 50 ohm + 15 V).
     - ``pin_to_pin`` at every corner delivers 1.41 to 1.47 A.
   * - 33
     - high
     - Both g5v0d10v5 cards put a fixed 50 ohm body network in every
       instance, so the drivers' share of a pad pulse, and with it the drain
       metal, the 10.5 V row and the agreement of schematic and extraction,
       would rest on how many instances the final stage is written as.
     - The final stage is written one instance a finger, as Magic extracts
       it. Each leg's well taps come out on a port of their own, joined to
       the rails in ``dio_pad`` by lumps computed from the rows and tap
       contacts with the well lumps' sheet resistances, corners and
       temperature coefficients. The 10.5 V row is read on that netlist.
     - ``make dio_share``: under PS the drivers take 26 to 31 % with the
       lumps in place and 55 to 64 % with them shorted, under NS 6 to 8 %
       and 37 to 55 % (design notes, drivers' share of the zap current). The
       thick-oxide rows reach at most 6.63 V (pad negative to VDD, ss_hot).
   * - 34
     - high
     - The run-time count covered ``ain_pad`` alone. The zaps in three
       driver states come to about 45 whole-cell runs, and Liberty tables
       to thousands of transients.
     - The three states of a zap run in one ngspice process a mode, in turn
       with ``alter`` on the input ties (13.8 s against 19.3 s for three
       copies of the cell in one transient). The Liberty characteriser is
       not built yet and stands in ``signoff/pending``.
     - The clean-clone ``.ci/run`` took 10 min 27 s, of which ``dio_pad``
       took 213 s for its rows and 36 s for its faults. Every new bench
       took 11 to 31 s at ss_cold.
   * - 35
     - medium
     - A shoot-through bound taken from supply charge fails a driver with
       no overlap at all, because VDD also charges the final stage's gates
       and the pad's own capacitance.
     - The final stage takes VDD and VSS through straps of its own, with
       the pre-driver on a separate feed, and the figure is the smaller of
       the two strap currents integrated over each edge. The bound stays.
       A gap made only by skewed edges could not be told from a reversed
       one, so the pre-driver gates a delayed copy of A (design notes,
       break-before-make by skew alone).
     - ``shoot_through`` at every corner: at most 1.53 % (ss_hot). The
       ``break_before_make_reversed`` fault fails it in the faults check.
       The strap integral is tested on two overlapping pulses in both
       orders and with a missing strap (``test_output_driver.py``).
   * - 36
     - medium
     - Once the driver is off, PAD has only its leakage, so a disable time
       into 15 pF alone would take tens of microseconds and no figure.
     - Enable and disable use the three-state test load, 15 pF and 1 kohm
       to the rail opposite the driven level, and disable is timed from
       OE's 50 % point until PAD has moved 10 % of VDD. The 3 ns bound
       stays.
     - ``oe_disable_high`` and ``oe_disable_low`` at every corner: at most
       2.68 ns (ss_hot). The disable time is tested on a known RC discharge,
       with OE never falling and PAD never driven (``test_output_driver.py``).
   * - 37
     - low
     - With an inverting Schmitt, a NAND to Y gives Y = PAD or not IE, so Y
       is high whenever IE is low.
     - The receiver ends in a NOR of the Schmitt's output and IE's
       complement, so Y = PAD and IE.
     - ``function`` at every corner includes IE low with PAD high and low:
       0 wrong samples of 26. ``test_function_counts_wrong_samples`` has a
       stand-in that follows PAD while IE is low and counts one wrong
       sample. The logic check's IE-low vectors wait for the Verilog and
       Liberty views.
   * - 38
     - high
     - Once the driver and the receiver are drawn, every row of
       ``dio_pad.toml`` simulates their extraction and runs no LVS, so the
       two faults planted in their schematics change nothing that is
       simulated, and the faults check would fail at every corner.
     - Both faults move into the blocks' layout scripts and are rebuilt
       with ``make layout``: the pre-driver's gates drawn as make-before-break
       in ``layout/output_driver.py``, with its inverters' widths exchanged
       as in the schematic fault, and p3 and n3 left out of
       ``layout/input_receiver.py``.
     - The faults check of ``dio_pad.toml``: ``break_before_make_reversed``
       takes ``shoot_through`` to 16.1 to 19.1 % at the five corners
       (against 2.47 % at most without it), and ``schmitt_feedback_removed``
       takes ``schmitt_hysteresis`` to 0.011 V or less. Reversing the
       gates' logic alone gave 3.3 %, which the row would not catch, so the
       fault also swaps the inverters' widths. The driver's own
       configuration adds a drain via row left out of one NMOS finger,
       which its LVS catches.
   * - 39
     - high
     - Without isolation, the NMOS legs' P+ rings and every VSS tap sit on
       one substrate and extract as one net. The driver's LVS would then
       fail against its separate well ports, and the extracted NMOS bodies
       would tie straight to VSS, bypassing the P-well lumps, so the
       shorted share would be read as the real one.
     - Each NMOS leg and its P+ ring are drawn under the substrate-isolation
       marker (81/53) and extracted with capacitance only. The N-well ring
       around them is a guard on VDD, not the isolation.
     - The driver's LVS matches with PWELL_BASE and PWELL_BOOST as nets of
       their own (``signoff run signoff/output_driver.toml``). ``make
       dio_share`` on the drawing gives an NMOS share under a pad-negative
       pulse of 5.1 to 7.6 % with the lumps in place, against 32 to 49 %
       with them shorted, inside the schematic's 5.5 to 8 % band at every
       corner but ff_cold (5.1 %, where the schematic gave 5.5 %).
   * - 40
     - medium
     - The bond pad covers the primary diodes, so the driver cannot sit
       under it. A band for the driver between the diodes and the clamp
       array would lengthen both rails by about 0.06 ohm, which the reused
       rail lumps of ``ain_pad`` would not see.
     - The driver is a band of its own beyond the bond pad, outside the
       path between the diodes and the clamp, so the rail lumps of
       ``ain_pad`` stay true. The driver's strap lumps carry the whole
       length of the side buses that its current runs down. The area goal
       is at most 16,000 um^2.
     - ``signoff run signoff/dio_pad_cell.toml``: 15,949 um^2 of drawn
       extent, a 75 x 213.155 um LEF (15,987 um^2), DRC, LVS and LEF pass.
       The supply under the pad-positive pulse is at most 2.18 V (ss_hot)
       on the drawn cell, against 2.19 V on the schematic driver.
