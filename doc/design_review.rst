Design review
=============

The plan of the cell was reviewed before any circuit existed, against the
specification alone, by working concrete cases through it by hand from the
kit's model cards. Each finding below was fixed in the plan before design
started. The table keeps the failing case, the fix, and the run or test that
covers it, with the result of that run. Results are schematic simulations
(no block is drawn yet) from ``make corners``, which runs ``signoff sim`` on
every bench at every corner, unless the row names another run.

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
       least current delivered is 1.41 A (``modes``, pad positive, ss_hot).
       The withholding is tested by ``test_zap_ps_withholds_below_rated_current``
       and ``test_modes_withholds_when_one_mode_is_short``.
   * - 2
     - high
     - A turn-on budget of 1 ns lets the supply pass 4.0 V on the edge. Until
       the clamp conducts, VDD follows the source at about 7 V/ns. Slow and
       cold is the worst corner for the edge.
     - The budget is a clamp gate of 1 V within 0.3 ns of VDD crossing 1.5 V
       at ss_cold, with a 300 um inverter PMOS.
     - ``zap_ds`` prints ``edge_peak_v`` over the first 2 ns. At ss_cold it
       is 1.66 V, and the supply peak is 2.07 V (``zap_ds``) and 2.02 V
       (``zap_ps``).
   * - 3
     - high
     - A 2 us flat top in ``hold`` ends before either end event, so the
       figure was void or just the length of the top.
     - The top is 8 us, the run stops once the supply passes 4.0 V, and no
       figure is printed unless the clamp came on and an end event followed.
     - ``hold`` at every corner. ``on_ns`` is 1598 ns at tt and 1164 ns at
       ff_cold. Tested by the four ``test_hold_*`` cases.
   * - 4
     - high
     - A hold row with mismatch samples and no corners runs at typical only,
       so the every-corner hold row would lose its fast corners.
     - Two rows: ``clamp_hold`` at every corner, and ``clamp_hold_mismatch``
       with 10 samples at ff_cold.
     - ``signoff run``: ``clamp_hold_mismatch`` met at ff_cold, 1156 to
       1167 ns over 10 samples. ``clamp_hold`` is simulated by
       ``make corners`` and is open in sign-off (see the pending list).
   * - 5
     - medium
     - Under supply-negative stress the current flows through the clamp's
       drain junctions. The kit puts a fixed 50 ohm body network in each
       instance, so a 20-finger device per unit would give about 5 V where
       an extracted layout gives about 1.1 V.
     - ``clamp_unit`` is written one instance a finger, and a -1.3 V line for
       this mode is added to the budget.
     - ``modes`` prints each mode's supply. Supply negative gives 1.37 V
       (magnitude) at tt and ss_hot, 0.07 V beyond the budget line and well
       inside the 4.0 V row. To be compared again on the extracted unit.
   * - 6
     - medium
     - Counting the rows gives 90 to 120 runs, beyond a 30-minute CI on
       2 cores at the first per-bench caps.
     - About 90 runs, each bench under 30 s at any corner, ``modes`` and
       ``model`` under 2 minutes.
     - Wall times are in the README. ``modes`` takes about 90 s a corner.
   * - 7
     - low
     - The plan had the temperature drift of res_high_po backwards. Tau is
       shortest at ff_cold and longest at ss_hot.
     - Plan text corrected. Both corners are in the locked set.
     - ``hold`` is shortest at ff_cold (1164 ns) and longest at ss_hot
       (2110 ns). ``powerup`` at ss_hot draws 0.81 uA at most.
   * - 8
     - low
     - A 40 x 40 um MIM plate sits at the deck's 40 um plate limit and
       cannot grow.
     - C_det is two plates of 28 x 28 um.
     - ``rc_detector`` uses two 28 x 28 um plates. DRC comes with its layout,
       which is not drawn yet.
