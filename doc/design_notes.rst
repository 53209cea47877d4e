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

This failure is still open. ``modes`` holds six copies of the cell, one a
mode, in one run. It converges at tt, ss_hot and ff_hot, but at ss_cold the
time step collapses at 120 ns (pad positive, at the lower primary diode) and
at ff_cold at 41 ps (pad negative). The same modes converge in their own
benches (``zap_ps`` and ``zap_ns``) at those corners.

What was tried: Gear integration (at ff_cold it moves the failure to
120 ns in another mode), itl4 = 100, or a finite diode series resistance in
place of zero each let ss_cold finish but not ff_cold. A tighter reltol, a
10 ps step limit and rshunt changed neither corner. Running the modes one
after another on one cell (the stress steered by altering the source and tie
resistors) made the supply-negative mode fail on its own at 0.14 ns on the
pad at every corner tried, also with a 5 ps step limit or a larger gmin. There
the pad floats between the two primary diodes, which turn on together. With
the clamp removed, or with one clamp unit in place of ten, that run
converges. cshunt of 10 fF let it converge at tt but not at ss_hot, and at
ss_cold it ran for 14 minutes without finishing, so that version was
dropped.

The row ``function`` is open for this reason as well, and ``make corners``
records the two failing corners.
