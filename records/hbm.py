"""hbm: the largest HBM level that keeps the supply at 4.0 V and the input gate at 4.5 V, pad to ground."""

from pathlib import Path

import search

ROOT = Path(__file__).resolve().parent.parent

BENCH = ROOT / "benches" / "hbm_ps.sp"
RATED_LEVEL = "2k"

SUPPLY_LIMIT_V = 4.0
GATE_LIMIT_V = 4.5
# The bench withholds its voltages below the standard's least peak at 2 kV, so
# the search starts there and only climbs.
FIRST_LEVEL_V = 2000.0
LEVEL_RATIO = 1.5
MAX_POINTS = 10
CURRENT_TOLERANCE = 0.01
MAX_HALVINGS = 12

NAMES = ("peak_a", "supply_peak_v", "gate_peak_v")


def deck(level_v, header, netlist):
    """The hbm_ps deck at another level, with its own control block."""
    return search.bench_deck(search.level_deck(BENCH.read_text(), None, r"^xtester\s", RATED_LEVEL,
                                               f"{level_v:.6g}", 1), header, netlist)


def within(point):
    return point["supply_peak_v"] <= SUPPLY_LIMIT_V and point["gate_peak_v"] <= GATE_LIMIT_V


def figures(log):
    return search.figures(log, NAMES)


def main():
    search.run_search("hbm", deck, figures, FIRST_LEVEL_V, LEVEL_RATIO, within, NAMES, MAX_POINTS, MAX_HALVINGS,
                      CURRENT_TOLERANCE, level="level_v", measure="peak_a")


if __name__ == "__main__":
    main()
