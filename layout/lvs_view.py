"""LVS view of an assembled pad: the connections of cells/ with every lump shorted and every wire load dropped."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "ain_pad"
KIT_PREFIX = "sky130_"


class NetlistError(ValueError):
    """A netlist that the view cannot be derived from."""


class Subcircuit:
    def __init__(self, name, ports, origin):
        self.name = name
        self.ports = ports
        self.origin = origin
        self.elements = []


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0]
        if " $" in line:
            line = line.split(" $", 1)[0]
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text, origin):
    """Every subcircuit of one file, by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        card = tokens[0].lower()
        if card == ".subckt":
            if current:
                raise NetlistError(f"{origin}: {current.name} is not closed before {line}")
            if len(tokens) < 2:
                raise NetlistError(f"{origin}: subcircuit with no name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subcircuit(tokens[1], ports, origin)
        elif card == ".ends":
            if not current:
                raise NetlistError(f"{origin}: .ends with no subcircuit open")
            found[current.name.lower()] = current
            current = None
        elif current:
            current.elements.append(tokens)
    if current:
        raise NetlistError(f"{origin}: {current.name} is never closed")
    return found


def library(sources):
    """Subcircuits of several (origin, text) pairs; a name defined twice is an error."""
    cells = {}
    for origin, text in sources:
        for key, subcircuit in parse(text, origin).items():
            if key in cells:
                raise NetlistError(f"{subcircuit.name} is defined in {cells[key].origin} and {origin}")
            cells[key] = subcircuit
    return cells


def instance_cell(tokens, cells):
    """The cell an x instance names: its last token that is not a parameter."""
    names = [token for token in tokens[1:] if "=" not in token]
    if len(names) < 2:
        raise NetlistError(f"instance {tokens[0]} has no cell")
    cell = names[-1]
    if cell.lower() not in cells and not cell.lower().startswith(KIT_PREFIX):
        raise NetlistError(f"instance {tokens[0]} names {cell}, which is no subcircuit")
    return cell


def is_parent(subcircuit, cells):
    """A subcircuit that places other subcircuits of the project."""
    return any(tokens[0][0].lower() == "x" and instance_cell(tokens, cells).lower() in cells
               for tokens in subcircuit.elements)


def merged(subcircuit):
    """Net names after shorting every r element, ports keeping their own names."""
    parent = {}

    def find(net):
        key = net.lower()
        parent.setdefault(key, key)
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    for tokens in subcircuit.elements:
        if tokens[0][0].lower() == "r":
            if len(tokens) < 3:
                raise NetlistError(f"{subcircuit.name}: lump {tokens[0]} has fewer than two nets")
            parent[find(tokens[1])] = find(tokens[2])

    # a port names its group; two ports in one group would be a short between pins
    names = {}
    for port in subcircuit.ports:
        root = find(port)
        if root in names:
            raise NetlistError(f"{subcircuit.name}: lumps join ports {names[root]} and {port}")
        names[root] = port
    for tokens in subcircuit.elements:
        if tokens[0][0].lower() == "x":
            for net in tokens[1:]:
                if "=" not in net:
                    names.setdefault(find(net), net)
    return lambda net: names.get(find(net), net)


def view_of(subcircuit, cells):
    """One subcircuit's text in the view."""
    short = is_parent(subcircuit, cells)
    rename = merged(subcircuit) if short else (lambda net: net)
    lines = [f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}"]
    for tokens in subcircuit.elements:
        kind = tokens[0][0].lower()
        if kind == "c" or (kind == "r" and short):
            continue
        if kind == "x":
            cell = instance_cell(tokens, cells)
            position = len(tokens) - 1 - tokens[::-1].index(cell)
            nets = [rename(net) for net in tokens[1:position]]
            lines.append(" ".join([tokens[0], *nets, *tokens[position:]]))
        elif short:
            raise NetlistError(f"{subcircuit.name}: {tokens[0]} is neither an instance, a lump nor a wire load")
        else:
            lines.append(" ".join(tokens))
    lines.append(f".ends {subcircuit.name}")
    return "\n".join(lines)


def derive(cells, top=TOP):
    """The view's text: the top cell and every project subcircuit below it, children first."""
    if top.lower() not in cells:
        raise NetlistError(f"no {top} subcircuit")
    order = []

    def visit(key, path):
        if key in path:
            raise NetlistError(f"{cells[key].name} contains itself")
        if key in order:
            return
        for tokens in cells[key].elements:
            if tokens[0][0].lower() == "x":
                child = instance_cell(tokens, cells).lower()
                if child in cells:
                    visit(child, path + [key])
        order.append(key)

    visit(top.lower(), [])
    header = [f"* {top} for LVS, derived from cells/ by layout/lvs_view.py",
              "* Lumps are shorted and estimated wire loads dropped, because ideal",
              "* elements fail LVS and the extraction brings its own capacitance."]
    return "\n".join(header) + "\n\n" + "\n\n".join(view_of(cells[key], cells) for key in order) + "\n"


def main(path, top=TOP):
    sources = [(str(file.relative_to(ROOT)), file.read_text()) for file in sorted((ROOT / "cells").glob("*.spice"))]
    text = derive(library(sources), top)
    out = Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except NetlistError as error:
        sys.exit(f"lvs_view: {error}")
