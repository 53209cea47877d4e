"""fast: the largest 1.2 ns, 100 ps-rise pulse that keeps the supply at 4.0 V, pad and supply to ground."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

import search  # noqa: E402

BENCH = ROOT / "benches" / "zap_fast.sp"
CONTROL = ROOT / "records" / "fast.control"
RATED_SOURCE_V = "76.5"

SUPPLY_LIMIT_V = 4.0
FIRST_SOURCE_V = 40.0
SOURCE_RATIO = 1.25
MAX_POINTS = 14
CURRENT_TOLERANCE = 0.01
MAX_HALVINGS = 12

MODE_NAMES = ("current_ps_a", "current_ds_a", "supply_peak_ps_v", "supply_peak_ds_v")
NAMES = ("current_a", "supply_peak_v", *MODE_NAMES)


def deck(source_v, header, netlist):
    """The zap_fast deck at another source voltage, with the record's control block."""
    text = search.level_deck(BENCH.read_text(), CONTROL.read_text(), r"^vtlp_", RATED_SOURCE_V,
                             f"{source_v:.6g}", 4)
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest.replace('$ROOT', str(ROOT))}"


def figures(log):
    """Both modes' figures, and the least current and highest supply of the two."""
    found = search.figures(log, MODE_NAMES)
    for name in ("current_ps_a", "current_ds_a"):
        if found[name] <= 0:
            raise ValueError(f"{name} = {found[name]:g}: no current delivered")
    return {"current_a": min(found["current_ps_a"], found["current_ds_a"]),
            "supply_peak_v": max(found["supply_peak_ps_v"], found["supply_peak_ds_v"]), **found}


def within(point):
    return point["supply_peak_v"] <= SUPPLY_LIMIT_V


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])

    def point(source_v):
        log = spice_run.run(work / f"source_{source_v:.4f}", "fast", deck(source_v, header, netlist))
        return {"source_v": source_v, **figures(log)}

    search.search(point, FIRST_SOURCE_V, SOURCE_RATIO, within, NAMES, MAX_POINTS, MAX_HALVINGS, CURRENT_TOLERANCE)


if __name__ == "__main__":
    main()
