"""hbm: the largest HBM level that keeps the supply at 4.0 V and the input gate at 4.5 V, pad to ground."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

import search  # noqa: E402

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
    text = search.level_deck(BENCH.read_text(), None, r"^xtester\s", RATED_LEVEL, f"{level_v:.6g}", 1)
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest.replace('$ROOT', str(ROOT))}"


def within(point):
    return point["supply_peak_v"] <= SUPPLY_LIMIT_V and point["gate_peak_v"] <= GATE_LIMIT_V


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])

    def point(level_v):
        log = spice_run.run(work / f"level_{level_v:.0f}", "hbm", deck(level_v, header, netlist))
        return {"level_v": level_v, **search.figures(log, NAMES)}

    search.search(point, FIRST_LEVEL_V, LEVEL_RATIO, within, NAMES, MAX_POINTS, MAX_HALVINGS,
                  CURRENT_TOLERANCE, level="level_v", measure="peak_a")


if __name__ == "__main__":
    main()
