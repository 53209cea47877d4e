"""fast: the largest 1.2 ns, 100 ps-rise pulse that keeps the supply at 4.0 V, pad and supply to ground."""

from pathlib import Path

import search

ROOT = Path(__file__).resolve().parent.parent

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
    return search.bench_deck(search.level_deck(BENCH.read_text(), CONTROL.read_text(), r"^vtlp_",
                                               RATED_SOURCE_V, f"{source_v:.6g}", 4), header, netlist)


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
    search.run_search("fast", deck, figures, FIRST_SOURCE_V, SOURCE_RATIO, within, NAMES, MAX_POINTS,
                      MAX_HALVINGS, CURRENT_TOLERANCE)


if __name__ == "__main__":
    main()
