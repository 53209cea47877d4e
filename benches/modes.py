"""modes: the whole cell under all six TLP stress modes, one ngspice run a mode."""

import os
import re
from pathlib import Path

import spice_run

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "mode.sp"
RATED_A = 1.33

# mode: stressed pin, sign of the pulse, grounded pin
MODES = {
    "ps": ("pad", "", "vss"),
    "ns": ("pad", "-", "vss"),
    "pd": ("pad", "", "vdd"),
    "nd": ("pad", "-", "vdd"),
    "dsp": ("vdd", "", "vss"),
    "dsn": ("vdd", "-", "vss"),
}
PINS = ("pad", "vdd", "vss")
FIGURE = re.compile(r"^(current_a|supply_v) = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$")

FLOATING = "rfloat_{pin} {pin} 0 1g"


def deck(mode, header, netlist):
    """The one-mode deck, with the corner's header and cell netlist."""
    stressed, sign, grounded = MODES[mode]
    floating = "\n".join(FLOATING.format(pin=pin) for pin in PINS if pin not in (stressed, grounded))
    text = TEMPLATE.read_text()
    for token, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@ROOT@", str(ROOT)),
                         ("@SIGN@", sign), ("@STRESSED@", stressed), ("@GROUNDED@", grounded),
                         ("@FLOATING@", floating)):
        text = text.replace(token, value)
    return text


def figures(log):
    """current_a and supply_v from one run's output; anything else missing is an error."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = {"current_a", "supply_v"} - found.keys()
    if missing:
        raise ValueError(f"run printed no {', '.join(sorted(missing))}")
    return found


def worst(results):
    """The least current delivered, and the worst supply swing, or None below the rated current."""
    if set(results) != set(MODES):
        raise ValueError(f"modes missing: {sorted(set(MODES) - set(results))}")
    current = min(found["current_a"] for found in results.values())
    supply = max(found["supply_v"] for found in results.values())
    return current, (supply if current >= RATED_A else None)


def simulate(mode, folder, header, netlist):
    return figures(spice_run.run(folder, "mode", deck(mode, header, netlist)))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])

    results = {}
    for mode in MODES:
        results[mode] = simulate(mode, work / mode, header, netlist)
        print(f"supply_v_{mode} = {results[mode]['supply_v']:.4f}")
        print(f"current_a_{mode} = {results[mode]['current_a']:.4f}", flush=True)

    current, supply = worst(results)
    print(f"current_a = {current:.4f}")
    if supply is not None:
        print(f"supply_peak_v = {supply:.4f}")


if __name__ == "__main__":
    main()
