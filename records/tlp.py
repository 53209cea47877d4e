"""tlp: TLP I-V of the whole cell, pad to ground, and the largest current that keeps the supply at 4.0 V."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402

TEMPLATE = ROOT / "records" / "tlp.sp"
PAD_UNDER_TEST = ROOT / "benches" / "pad_under_test.inc"

SUPPLY_LIMIT_V = 4.0
FIRST_SOURCE_V = 5.0
SOURCE_RATIO = 1.5
MAX_POINTS = 14
CURRENT_TOLERANCE = 0.01
MAX_HALVINGS = 12

NAMES = ("current_a", "pad_v", "supply_v", "supply_peak_v", "core_v")
LINE = re.compile(r"^(\w+) = (.*)$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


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
    found = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in NAMES:
            continue
        name, value = match.groups()
        if not NUMBER.match(value.strip()):
            raise ValueError(f"{name} is not a number: {value!r}")
        found[name] = float(value)
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"run printed no {', '.join(missing)}")
    if found["current_a"] <= 0:
        raise ValueError(f"current_a = {found['current_a']:g}: no current delivered into the pad")
    return found


def sweep(simulate, first_v=FIRST_SOURCE_V, ratio=SOURCE_RATIO, limit=SUPPLY_LIMIT_V, count=MAX_POINTS):
    """Points at source voltages rising by ratio, up to the first whose supply peak passes limit."""
    points = []
    source_v = first_v
    for _ in range(count):
        point = simulate(source_v)
        points.append(point)
        if point["supply_peak_v"] > limit:
            return points
        source_v *= ratio
    raise ValueError(f"the supply peak stayed at or below {limit} V up to {points[-1]['source_v']:.4g} V "
                     f"in {count} points")


def bisect(simulate, first, second, limit=SUPPLY_LIMIT_V, tolerance=CURRENT_TOLERANCE, count=MAX_HALVINGS):
    """The point of largest current whose supply peak is at or below limit, bracketed within tolerance.

    first and second bracket the limit, in either order.
    """
    low, high = sorted((first, second), key=lambda point: point["source_v"])
    if low["supply_peak_v"] > limit or high["supply_peak_v"] <= limit:
        raise ValueError(f"{low['source_v']:.4g} V and {high['source_v']:.4g} V do not bracket "
                         f"a supply peak of {limit} V")
    for _ in range(count + 1):
        if high["current_a"] - low["current_a"] <= tolerance * low["current_a"]:
            return low
        middle = simulate((low["source_v"] + high["source_v"]) / 2)
        if middle["supply_peak_v"] <= limit:
            low = middle
        else:
            high = middle
    raise ValueError(f"no bracket within {tolerance:.0%} in current after {count} halvings")


def simulate(source_v, work, header, netlist):
    log = spice_run.run(work / f"source_{source_v:.4f}", "tlp", deck(source_v, header, netlist))
    return {"source_v": source_v, **figures(log)}


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])

    def point(source_v):
        return simulate(source_v, work, header, netlist)

    # I-V sweep
    points = sweep(point)
    for number, found in enumerate(points, 1):
        for name in ("source_v", *NAMES):
            print(f"{name}_{number} = {found[name]:.6g}", flush=True)

    # largest current at the supply limit
    if len(points) < 2:
        raise ValueError(f"the supply peak passed {SUPPLY_LIMIT_V} V at the first point")
    best = bisect(point, points[-2], points[-1])
    print(f"max_current_a = {best['current_a']:.6g}")
    print(f"max_source_v = {best['source_v']:.6g}")
    print(f"max_supply_peak_v = {best['supply_peak_v']:.6g}")


if __name__ == "__main__":
    main()
