"""dio_zap: dio_pad unpowered under TLP stress modes, with the output driver in each of its three states."""

import argparse
import itertools
import math
import os
import re
import sys
from pathlib import Path

import spice_run
from modes import MODES, PINS, RATED_A

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "dio_zap.sp"
STATE_TEMPLATE = ROOT / "benches" / "dio_zap_state.sp"
CELL = ROOT / "benches" / "dio_pad.inc"

# core outputs tied to the cell's VDD in each unpowered state, the rest to its VSS
# DS is high whenever OE is, because both legs on give the drivers their largest share.
INPUTS = ("a", "oe", "ds", "ie", "pu", "pd")
STATES = {
    "off": (),
    "pmos": ("a", "oe", "ds"),
    "nmos": ("oe", "ds"),
}
TIED, UNTIED = 1, 1e12

# well ports of the final stage, and the stage rail that each lump joins
WELLS = {
    "xdut.nwell_base": "xdut.vdd_stage",
    "xdut.nwell_boost": "xdut.vdd_stage",
    "xdut.pwell_base": "xdut.vss_stage",
    "xdut.pwell_boost": "xdut.vss_stage",
}
STRAPS = ("xdut.rstrap_driver_vdd", "xdut.rstrap_driver_vss")
# PAD itself, and the drains' side of their contact lump
PAD_NODES = ("pad", "xdut.driver_pad")
PROBED = ("pad", "vdd", "vss", "source", "xdut.core", "xdut.vdd_stage", "xdut.vss_stage")
PER_STATE = ("current_a", "supply_v", "core_max_v", "core_min_v", "driver_share_pct")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ELEMENT = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")
THICK_OXIDE = re.compile(r"^m\S*g5v0d10v5$", re.IGNORECASE)
PLAIN_VALUE = re.compile(rf"^{NUMBER}$")
SCRIPT = "*ng_script\n.control\n{}\n.endc\n"


class RunError(ValueError):
    """A listing, log or trace that gives no valid figure."""


# the deck

def ties(state):
    lines = []
    for pin in INPUTS:
        high = pin in STATES[state]
        lines.append(f"rhigh_{pin} {pin} vdd {TIED if high else UNTIED:g}")
        lines.append(f"rlow_{pin} {pin} vss {UNTIED if high else TIED:g}")
    return "\n".join(lines)


def stage_current(mode):
    """The final stage's current in the pulse's direction, from its strap drops.

    A pad pulse enters the stage at the drains and leaves through both straps. A supply pulse
    passes through the stage from one strap to the other, and is read at the VSS strap.
    """
    vss = "drop_vss*conductance_vss"
    return f"drop_vdd*conductance_vdd + {vss}" if MODES[mode][0] == "pad" else vss


def state_lines(mode, state):
    """The control lines of one state: its ties, its transient and the figures it prints."""
    text = re.search(r"^\.control\n(.*)^\.endc$", STATE_TEMPLATE.read_text(), re.M | re.S).group(1)
    alter = "\n".join(f"alter {line.split()[0]} = {line.split()[3]}" for line in ties(state).splitlines())
    for token, value in (("@ALTER@", alter), ("@STAGE@", stage_current(mode)),
                         ("@MODE@", mode), ("@STATE@", state)):
        text = text.replace(token, value)
    return text


def deck(mode, includes, shorted=False):
    """One mode's deck: the three states run in turn on one load of the kit."""
    stressed, sign, grounded = MODES[mode]
    floating = "\n".join(f"rfloat_{pin} {pin} 0 1g" for pin in PINS if pin not in (stressed, grounded))
    shorts = ""
    if shorted:
        shorts = "\n* well lumps shorted\n" + "\n".join(
            f"vshort_{port.split('.')[-1]} {port} {rail} 0" for port, rail in WELLS.items()) + "\n"
    text = TEMPLATE.read_text()
    for token, value in (("@INCLUDES@", "\n".join(f".include {path}" for path in includes)),
                         ("@ROOT@", str(ROOT)), ("@SIGN@", sign), ("@STRESSED@", stressed),
                         ("@GROUNDED@", grounded), ("@FLOATING@", floating), ("@TIES@", ties("off")),
                         ("@SHORTS@", shorts),
                         ("@STATES@", "".join(state_lines(mode, state) for state in STATES))):
        text = text.replace(token, value)
    return text


# the listing

def elements(listing):
    """(name, fields) of every element line of an expanded ngspice listing."""
    if not re.search(r"^\s*\d+\s*:", listing, re.MULTILINE):
        raise RunError("not an expanded ngspice listing")
    found = []
    for line in listing.splitlines():
        match = ELEMENT.match(line)
        if match and not match.group(1).startswith("."):
            found.append((match.group(1).lower(), match.group(2).split()))
    return found


def thick_oxide_devices(listing):
    """{element: (drain, gate, source, body)} of every g5v0d10v5 transistor in the cell."""
    devices = {}
    for name, fields in elements(listing):
        if name.startswith("m.xdut.") and THICK_OXIDE.match(name.rsplit(".", 1)[-1]):
            if len(fields) < 5:
                raise RunError(f"garbled transistor line: {name}")
            devices[name] = tuple(node.lower() for node in fields[:4])
    if not devices:
        raise RunError("no g5v0d10v5 transistor in the cell")
    if not any(node in PAD_NODES for nodes in devices.values() for node in nodes):
        raise RunError("no g5v0d10v5 transistor on PAD")
    return devices


def check_straps(listing):
    """Both straps must be plain resistances, so that each drop over its resistance is its current."""
    found = dict(elements(listing))
    for strap in STRAPS:
        fields = found.get(f"r.{strap}")
        if fields is None:
            raise RunError(f"no strap {strap}")
        if len(fields) != 3 or not PLAIN_VALUE.match(fields[2]):
            raise RunError(f"strap {strap} is not a plain resistance: {' '.join(fields)}")


def check_shorts(listing):
    """Each shorted well port must be a node of the cell, or its short would hang on a node of its own."""
    nodes = {node.lower() for name, fields in elements(listing) if not name.startswith("vshort_")
             for node in fields[:4]}
    missing = [port for port in WELLS if port not in nodes]
    if missing:
        raise RunError(f"well ports not in the cell: {', '.join(missing)}")


def saves(listing):
    """The script that saves the probed nodes and every thick-oxide terminal, and names the latter."""
    check_straps(listing)
    if re.search(r"^\s*\d+\s*:\s*vshort_", listing, re.MULTILINE):
        check_shorts(listing)
    nodes = sorted({node for terminals in thick_oxide_devices(listing).values() for node in terminals} - {"0"})
    terminals = " ".join(f"v({node})" for node in nodes)
    return SCRIPT.format(f"save {' '.join(f'v({node})' for node in PROBED)} vtlp#branch {terminals}\n"
                         f"set wr_singlescale\nset wr_vecnames\nset terminals = ( {terminals} )\n"
                         f"let dio_zap_saved = 1")


def write_saves(listing, script):
    """The saves step inside ngspice: a listing that it cannot accept stops the run."""
    try:
        text = saves(Path(listing).read_text())
    except (OSError, RunError) as error:
        text = SCRIPT.format(f'echo "Error: {error}"\nquit 1')
    Path(script).write_text(text)


# the terminal traces

def traces(text):
    """{node: [values]} from a wrdata file with one time column and the vectors' names."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2 or rows[0][0] != "time":
        raise RunError("no trace header")
    names = [re.fullmatch(r"v\((.+)\)", name) for name in rows[0][1:]]
    if not names or not all(names):
        raise RunError(f"garbled trace header: {' '.join(rows[0])}")
    columns = [[] for _ in rows[0]]
    for row in rows[1:]:
        if len(row) != len(columns):
            raise RunError("trace row of the wrong length")
        try:
            values = [float(value) for value in row]
        except ValueError:
            values = []
        if not values or not all(math.isfinite(value) for value in values):
            raise RunError(f"garbled trace row: {' '.join(row)}")
        for column, value in zip(columns, values):
            column.append(value)
    if columns[0][-1] < 150e-9 * (1 - 1e-6):
        raise RunError("trace ends before the pulse is over")
    return {name.group(1).lower(): column for name, column in zip(names, columns[1:])}


def terminal_maximum(devices, nodes):
    """(volts, element, pair): the largest difference between two terminals of one device over the run."""
    spans = {}
    worst = (None, None, None)
    for element, terminals in sorted(devices.items()):
        for first, second in itertools.combinations(range(4), 2):
            pair = tuple(sorted((terminals[first], terminals[second])))
            if pair[0] == pair[1]:
                continue
            if pair not in spans:
                try:
                    one, two = (nodes[node] if node != "0" else None for node in pair)
                except KeyError as error:
                    raise RunError(f"no trace of terminal {error}") from None
                one = one or [0.0] * len(two)
                two = two or [0.0] * len(one)
                spans[pair] = max(abs(a - b) for a, b in zip(one, two))
            if worst[0] is None or spans[pair] > worst[0]:
                worst = (spans[pair], element, "dgsb"[first] + "dgsb"[second])
    if worst[0] is None:
        raise RunError("no thick-oxide device with two distinct terminals")
    return worst


# the figures

def figures(log, mode):
    """{state: {figure: value}} of one mode's run; a state missing any figure is an error."""
    line = re.compile(rf"^({'|'.join(PER_STATE)})_{mode}_({'|'.join(STATES)}) = ({NUMBER})\s*$")
    found = {state: {} for state in STATES}
    for text in log.splitlines():
        match = line.match(text.strip())
        if match:
            found[match.group(2)][match.group(1)] = float(match.group(3))
    for state, values in found.items():
        missing = set(PER_STATE) - values.keys()
        if missing:
            raise RunError(f"{mode} {state} printed no {', '.join(sorted(missing))}")
    return found


def worst(results):
    """The least current over every mode and state, and the worst of each figure, or None below the rated current."""
    if not results or any(set(states) != set(STATES) for states in results.values()):
        raise RunError("a mode or a state is missing")
    every = [values for states in results.values() for values in states.values()]
    current = min(values["current_a"] for values in every)
    if current < RATED_A:
        return current, None
    return current, {
        "supply_peak_v": max(values["supply_v"] for values in every),
        "core_peak_v": max(values["core_max_v"] for values in every),
        "core_min_v": min(values["core_min_v"] for values in every),
        "driver_share_pct": max(values["driver_share_pct"] for values in every),
        "thick_oxide_v": max(values["thick_oxide_v"] for values in every),
    }


def simulate(mode, folder, includes, shorted=False):
    """{state: figures} of one mode, with each state's largest thick-oxide span, and the device count."""
    for stale in folder.glob("dio_zap_*.terminals"):
        stale.unlink()
    log = spice_run.run(folder, "dio_zap", deck(mode, includes, shorted))
    found = figures(log, mode)
    devices = thick_oxide_devices((folder / "dio_zap.listing").read_text())
    for state, values in found.items():
        path = folder / f"dio_zap_{state}.terminals"
        if not path.exists():
            raise RunError(f"{mode} {state} wrote no terminal trace")
        span, element, pair = terminal_maximum(devices, traces(path.read_text()))
        values["thick_oxide_v"] = span
        values["thick_oxide_device"] = f"{element} {pair}"
    return found, len(devices)


def number(value):
    return f"{round(value, 4) + 0.0:.4f}"


def report(results, counts):
    """The printed lines: every state's figures, then the worst, each withheld below the rated current."""
    lines = []
    for mode, states in results.items():
        lines.append(f"* {mode}: {counts[mode]} thick-oxide transistors")
        for state, values in states.items():
            lines.append(f"current_a_{mode}_{state} = {number(values['current_a'])}")
            if values["current_a"] < RATED_A:
                continue
            for name in PER_STATE[1:] + ("thick_oxide_v",):
                lines.append(f"{name}_{mode}_{state} = {number(values[name])}")
            lines.append(f"* {mode} {state}: largest thick-oxide span on {values['thick_oxide_device']}")
    current, found = worst(results)
    lines.append(f"current_a = {number(current)}")
    for name, value in (found or {}).items():
        lines.append(f"{name} = {number(value)}")
    return lines


def main(arguments):
    if arguments[:1] == ["saves"] and len(arguments) == 3:
        write_saves(*arguments[1:])
        return
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("modes", nargs="+", choices=sorted(MODES))
    parser.add_argument("--shorted", action="store_true", help="short the final stage's well lumps")
    options = parser.parse_args(arguments)

    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], str(CELL)]
    work = Path(os.environ["SIGNOFF_DIR"])

    results, counts = {}, {}
    for mode in options.modes:
        results[mode], counts[mode] = simulate(mode, work / mode, includes, options.shorted)
    print("\n".join(report(results, counts)))


if __name__ == "__main__":
    main(sys.argv[1:])
