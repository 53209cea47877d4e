"""tlp: TLP I-V of the whole cell, pad to ground, and the largest current that keeps the supply at 4.0 V."""

from pathlib import Path

import search

ROOT = Path(__file__).resolve().parent.parent

TEMPLATE = ROOT / "records" / "tlp.sp"
PAD_UNDER_TEST = ROOT / "benches" / "pad_under_test.inc"

SUPPLY_LIMIT_V = 4.0
FIRST_SOURCE_V = 5.0
SOURCE_RATIO = 1.5
MAX_POINTS = 14
CURRENT_TOLERANCE = 0.01
MAX_HALVINGS = 12

NAMES = ("current_a", "pad_v", "supply_v", "supply_peak_v", "core_v")


def deck(source_v, header, netlist):
    """The deck of one TLP point, with the corner's header and cell netlist."""
    pad_under_test = PAD_UNDER_TEST.read_text().replace("$ROOT", str(ROOT))
    text = TEMPLATE.read_text()
    for token, value in (("@HEADER@", header), ("@NETLIST@", netlist),
                         ("@PAD_UNDER_TEST@", pad_under_test), ("@SOURCE_V@", f"{source_v:.6g}")):
        text = text.replace(token, value)
    return text


def figures(log):
    """The five figures of one run. A missing, garbled or reversed figure is an error."""
    found = search.figures(log, NAMES)
    if found["current_a"] <= 0:
        raise ValueError(f"current_a = {found['current_a']:g}: no current delivered into the pad")
    return found


def within(point):
    return point["supply_peak_v"] <= SUPPLY_LIMIT_V


def sweep(simulate, count=MAX_POINTS):
    """Points at source voltages rising by SOURCE_RATIO, up to the first whose supply peak passes the limit."""
    return search.sweep(simulate, FIRST_SOURCE_V, SOURCE_RATIO, within, count)


def bisect(simulate, first, second, count=MAX_HALVINGS):
    """The point of largest current whose supply peak is at or below the limit, within 1% in current."""
    return search.bisect(simulate, first, second, within, count, CURRENT_TOLERANCE)


def main():
    # I-V sweep, then the largest current at the supply limit
    search.run_search("tlp", deck, figures, FIRST_SOURCE_V, SOURCE_RATIO, within, NAMES, MAX_POINTS, MAX_HALVINGS,
                      CURRENT_TOLERANCE)


if __name__ == "__main__":
    main()
