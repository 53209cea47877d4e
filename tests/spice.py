"""Runs a bench's own measurement code on a stub circuit of known waveforms."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def bench_controls(bench):
    """Every .control block of a bench deck, in order."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    blocks = re.findall(r"^\.control\n.*?^\.endc\n", text, flags=re.M | re.S)
    if not blocks:
        raise ValueError(f"{bench} has no .control block")
    return "".join(blocks)


def figures(output):
    """The last value printed under each name."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_deck(path, root=ROOT, folder=None):
    """Figures and output of one ngspice batch run of a deck, in folder (its own by default), with $ROOT set."""
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120,
                            cwd=folder or path.parent, env={**os.environ, "ROOT": str(root)})
    output = result.stdout + result.stderr
    return figures(output), output


def run_text(deck):
    """Figures and output of one ngspice batch run of a deck's text, in a folder of its own."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        return run_deck(path)


def case_text(case):
    return (ROOT / "tests" / "cases" / f"{case}.sp").read_text()


def run(bench, case):
    """Figures printed by the bench's control blocks over tests/cases/CASE.sp."""
    return run_text(f"* {bench} measurement on {case}\n{case_text(case)}\n{bench_controls(bench)}.end\n")


def close(value, expected, tolerance=0.01):
    """Within a relative tolerance of the expected figure."""
    return abs(value - expected) <= tolerance * abs(expected)
