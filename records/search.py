"""Searches of the records: levels rising by a ratio until a limit is passed, then halved to it."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402
LINE = re.compile(r"^(\w+) = (.*)$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def figures(log, names):
    """The named figures of one run. A missing or garbled figure is an error."""
    found = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not NUMBER.match(value.strip()):
            raise ValueError(f"{name} is not a number: {value!r}")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"run printed no {', '.join(missing)}")
    return found


def sweep(simulate, first, ratio, within, count, level="source_v"):
    """Points at levels rising by ratio, up to the first that is not within its limits."""
    points = []
    value = first
    for _ in range(count):
        point = simulate(value)
        points.append(point)
        if not within(point):
            return points
        value *= ratio
    raise ValueError(f"every point stayed within its limits up to {level} = {points[-1][level]:.4g} "
                     f"in {count} points")


def bisect(simulate, first, second, within, count, tolerance, level="source_v", measure="current_a"):
    """The point of largest measure within the limits, bracketed to a relative tolerance.

    first and second bracket the limits, in either order.
    """
    low, high = sorted((first, second), key=lambda point: point[level])
    if not within(low) or within(high):
        raise ValueError(f"{level} = {low[level]:.4g} and {high[level]:.4g} do not bracket the limits")
    for _ in range(count + 1):
        if high[measure] - low[measure] <= tolerance * low[measure]:
            return low
        middle = simulate((low[level] + high[level]) / 2)
        if within(middle):
            low = middle
        else:
            high = middle
    raise ValueError(f"no bracket within {tolerance:.0%} in {measure} after {count} halvings")


def report(points, best, names):
    """The lines of a search: every point numbered, then the best point under max_."""
    lines = [f"{name}_{number} = {point[name]:.6g}" for number, point in enumerate(points, 1) for name in names]
    return lines + [f"max_{name} = {best[name]:.6g}" for name in names]


def search(point, first, ratio, within, names, count, halvings, tolerance, level="source_v", measure="current_a"):
    """Sweeps and bisects, and prints every point and the best one; a search that can't bracket fails."""
    points = sweep(point, first, ratio, within, count, level)
    if len(points) < 2:
        raise ValueError(f"the first point, {level} = {first:.4g}, is already past the limits")
    best = bisect(point, points[-2], points[-1], within, halvings, tolerance, level, measure)
    print("\n".join(report(points, best, (level, *names))), flush=True)
    return points, best


def run_search(name, deck, figures, first, ratio, within, names, count, halvings, tolerance,
               level="source_v", measure="current_a"):
    """search() inside a signoff command bench: each point is deck(value, header, netlist) run by ngspice
    in a folder of its own under the bench's folder, and figures(log) read from it."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])

    def point(value):
        log = spice_run.run(work / f"{level}_{value:.4f}", name, deck(value, header, netlist))
        return {level: value, **figures(log)}

    return search(point, first, ratio, within, names, count, halvings, tolerance, level, measure)


def bench_deck(text, header, netlist):
    """A bench deck as a command bench writes it: the corner's header and cell netlist after its title,
    and $ROOT spelt out."""
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest.replace('$ROOT', str(ROOT))}"


def with_control(bench, control):
    """A bench deck with its one control block replaced by the record's one."""
    blocks = re.findall(r"^\.control\n.*?^\.endc\n", bench, flags=re.M | re.S)
    table = re.findall(r"^\.control\n.*?^\.endc\n", control, flags=re.M | re.S)
    if len(blocks) != 1 or len(table) != 1:
        raise ValueError(f"the bench has {len(blocks)} control blocks and the record {len(table)}, not one each")
    return bench.replace(blocks[0], table[0])


def level_deck(bench, control, source, old, new, count):
    """A bench at another level: count occurrences of old on its source lines set to new, and its one
    control block replaced by the record's, unless control is None."""
    if control is not None:
        bench = with_control(bench, control)
    found = 0
    lines = []
    for line in bench.splitlines(keepends=True):
        if re.match(source, line):
            found += len(re.findall(rf"(?<![\w.]){re.escape(old)}(?![\w.])", line))
            line = re.sub(rf"(?<![\w.]){re.escape(old)}(?![\w.])", new, line)
        lines.append(line)
    if found != count:
        raise ValueError(f"the bench's source lines hold {old} {found} times, not {count}")
    return "".join(lines)
