"""Clamp width and lumps, read from the netlists that the benches simulate."""

import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
CLAMP_DEVICE = "sky130_fd_pr__nfet_01v8"


class NetlistError(ValueError):
    """A netlist lacks a cell, a port or a value that the model reads."""


def spice_number(text):
    """A SPICE value such as 15, 5.4f or 2meg, as a float."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[;$]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, element lines)} for every .subckt in a netlist."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current} is not closed")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            cells[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return cells


def instance(words):
    """Nodes, cell name and parameters of an x line."""
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(plain) < 2:
        raise NetlistError(f"instance without nodes: {' '.join(words)}")
    return plain[:-1], plain[-1], parameters


def find(cells, name):
    if name not in cells:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    return cells[name]


def unit_width(cells, unit="clamp_unit"):
    """Channel width of one clamp unit, um: its nfet_01v8 gated by GATE between VDD and VSS."""
    ports, elements = find(cells, unit)
    if ports[:3] != ["vdd", "gate", "vss"]:
        raise NetlistError(f"{unit} has ports {ports}, not VDD GATE VSS")
    width = 0.0
    for words in elements:
        if not words[0].startswith("x"):
            continue
        nodes, model, parameters = instance(words)
        if model != CLAMP_DEVICE:
            continue
        drain, gate, source = nodes[:3]
        if gate == "gate" and {drain, source} == {"vdd", "vss"}:
            if "w" not in parameters:
                raise NetlistError(f"{unit} device without w: {' '.join(words)}")
            width += spice_number(parameters["w"]) * spice_number(parameters.get("m", "1"))
    if width <= 0:
        raise NetlistError(f"{unit} has no clamp device")
    return width


def clamp_units(cells, rail="rail_clamp", inverter="trigger_inverter", unit="clamp_unit"):
    """How many clamp units of rail_clamp the inverter's output drives between its rails."""
    rail_ports, elements = find(cells, rail)
    inverter_ports = find(cells, inverter)[0]
    unit_ports = find(cells, unit)[0]
    if "gate" not in inverter_ports:
        raise NetlistError(f"{inverter} has no GATE port")

    drives = [instance(words)[0] for words in elements
              if words[0].startswith("x") and instance(words)[1] == inverter]
    if len(drives) != 1:
        raise NetlistError(f"{rail} holds {len(drives)} instances of {inverter}, not one")
    output = drives[0][inverter_ports.index("gate")]

    count = 0
    for words in elements:
        if words[0].startswith("x") and instance(words)[1] == unit:
            nodes = dict(zip(unit_ports, instance(words)[0]))
            if nodes["gate"] == output and nodes["vdd"] == rail_ports[0] and nodes["vss"] == rail_ports[1]:
                count += 1
    return count


def clamp_width(*texts):
    """Width of the clamp that the inverter turns on, um, and the number of units."""
    cells = {}
    for text in texts:
        cells.update(subcircuits(text))
    units = clamp_units(cells)
    if units == 0:
        raise NetlistError("the inverter drives no clamp unit")
    return units * unit_width(cells), units


def elements(text, cell, kind):
    """The element lines of one kind (r, c) inside a subcircuit, as written."""
    return [words for words in find(subcircuits(text), cell)[1] if words[0].startswith(kind)]


def wire_cap(text, cell, nets):
    """Sum of the fixed capacitors of a cell that touch the given nets, in farads."""
    total = 0.0
    for words in elements(text, cell, "c"):
        if len(words) < 4:
            raise NetlistError(f"capacitor without a value: {' '.join(words)}")
        if set(words[1:3]) & set(nets):
            total += spice_number(words[3])
    return total


def hbm_network(text, cell="hbm_tester"):
    """Level, resistance, series inductance and storage capacitance of the HBM tester.

    The socket's capacitor sits across the two ports and is left out: the model
    drives the pad's static I-V, which 1 pF does not change.
    """
    header = next((line for line in logical_lines(text) if line.split()[:2] == [".subckt", cell]), None)
    level = re.search(r"\blevel=(\S+)", header or "")
    if not level:
        raise NetlistError(f"{cell} has no level parameter")
    ports = find(subcircuits(text), cell)[0]

    def one(kind, chosen=lambda words: True):
        found = [words for words in elements(text, cell, kind) if chosen(words)]
        if len(found) != 1 or len(found[0]) < 4:
            raise NetlistError(f"{cell} needs exactly one {kind} element with a value, not {len(found)}")
        return spice_number(found[0][3])

    storage = one("c", lambda words: set(words[1:3]) != set(ports))
    return spice_number(level.group(1)), one("r"), one("l"), storage
