"""Kit 5 V diode changes for one ngspice run, from its own listing, and the check that they took."""

import re
import sys
from pathlib import Path

# element suffix of each kit diode, and the model changes it gets
CHANGES = {
    "dsky130_fd_pr__diode_pd2nw_05v5": {"rs": 0.0},
    "dsky130_fd_pr__diode_pw2nd_05v5": {"rs": 0.0, "php": 10.0},
}
LISTED = re.compile(r"^\s*\d+\s*:\s*(d\S*)\s+\S+\s+\S+\s+(\S+)", re.IGNORECASE)
INVENTORY = re.compile(r"^\s*Diode:\s*(\d+)\s*$", re.MULTILINE)
VALUE = re.compile(r"^@(\S+)\[(\w+)\]\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SCRIPT = "*ng_script\n.control\n{}\n.endc\n"


class DiodeError(ValueError):
    """A listing, inventory or value dump that the check cannot accept."""


def kit_diodes(listing):
    """(element, model, changes) of every kit 5 V diode in an expanded ngspice listing."""
    if not re.search(r"^\s*\d+\s*:", listing, re.MULTILINE):
        raise DiodeError("not an expanded ngspice listing")
    diodes = []
    for line in listing.splitlines():
        match = LISTED.match(line)
        if not match:
            continue
        element, model = match.group(1).lower(), match.group(2).lower()
        kind = element.rsplit(".", 1)[-1]
        if kind in CHANGES:
            diodes.append((element, model, CHANGES[kind]))
    return diodes


def diode_count(inventory):
    """Diodes in ngspice's circuit inventory; a circuit with none has no line."""
    if "Circuit Inventory" not in inventory:
        raise DiodeError("not an ngspice inventory")
    counts = INVENTORY.findall(inventory)
    if len(counts) > 1:
        raise DiodeError("more than one diode line in the inventory")
    return int(counts[0]) if counts else 0


def changes(diodes):
    """The ngspice script that alters every diode's model and then dumps the values in effect.

    altermod applies only the first parameter of a line, so each change has its own.
    """
    lines = []
    for _, model, values in diodes:
        for name, value in values.items():
            lines.append(f"altermod {model} {name}={value:g}")
    lines.append("echo > kit_diodes.values")
    for _, model, values in diodes:
        for name in values:
            lines.append(f"print @{model}[{name}] >> kit_diodes.values")
    return SCRIPT.format("\n".join(lines))


def values_in_effect(dump):
    """{model: {parameter: value}} from the printed model parameters."""
    found = {}
    for line in dump.splitlines():
        if not line.strip():
            continue
        match = VALUE.match(line.strip())
        if not match:
            raise DiodeError(f"garbled value line: {line!r}")
        found.setdefault(match.group(1).lower(), {})[match.group(2).lower()] = float(match.group(3))
    return found


def altered(diodes, dump):
    """How many of the diodes have every change in effect."""
    found = values_in_effect(dump)
    count = 0
    for _, model, values in diodes:
        in_effect = found.get(model, {})
        # the kit's own series resistance is below 1e-9 ohm, so zero must be exact
        if all(name in in_effect and abs(in_effect[name] - value) <= 1e-6 * abs(value)
               for name, value in values.items()):
            count += 1
    return count


def check(diodes, inventory, dump):
    """The verdict script: it confirms the count, or stops the run when a diode was left as the kit gives it."""
    simulated = diode_count(inventory)
    done = altered(diodes, dump)
    if done == simulated == len(diodes):
        return SCRIPT.format(f'echo "kit diodes altered: {done} of {simulated}"\nlet kit_diodes_checked = 1')
    return SCRIPT.format(f'echo "Error: {done} kit diodes altered of {simulated} simulated'
                         f' ({len(diodes)} listed as kit 5 V diodes)"\nquit 1')


def main(arguments):
    """Writes the script of one step to its last file; ngspice's own redirection would swallow stdout."""
    if len(arguments) < 2:
        raise SystemExit("usage: kit_diodes.py changes LISTING SCRIPT | check LISTING INVENTORY VALUES SCRIPT")
    step, *files, script = arguments
    texts = [Path(name).read_text() for name in files]
    if step == "changes" and len(texts) == 1:
        Path(script).write_text(changes(kit_diodes(texts[0])))
    elif step == "check" and len(texts) == 3:
        Path(script).write_text(check(kit_diodes(texts[0]), texts[1], texts[2]))
    else:
        raise SystemExit("usage: kit_diodes.py changes LISTING SCRIPT | check LISTING INVENTORY VALUES SCRIPT")


if __name__ == "__main__":
    main(sys.argv[1:])
