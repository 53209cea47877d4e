import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import lvs_view  # noqa: E402

LEAF = """
.subckt leaf A B
xd A B sky130_fd_pr__diode_pd2nw_05v5 area=8 perim=12
cwire A B 1f
.ends leaf
"""


def view(top):
    return lvs_view.derive(lvs_view.library([("cells/leaf.spice", LEAF), ("cells/ain_pad.spice", top)]))


def instances(text, subcircuit="ain_pad"):
    """{instance: nets} of one subcircuit of a view."""
    body = text.split(f".subckt {subcircuit} ", 1)[1].split(".ends", 1)[0]
    found = {}
    for line in body.splitlines()[1:]:
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            found[tokens[0]] = [token for token in tokens[1:-1] if "=" not in token]
    return found


# known merges

def test_lumps_shorted_and_loads_dropped():
    text = view("""
.subckt ain_pad PAD VDD VSS
xa PAD vdd_well leaf
rwell vdd_well VDD rnwell w=600 l=0.5
xb vdd_rail VSS leaf
rrail VDD vdd_rail sky130_fd_pr__res_generic_m5 w=50 l=120
cwire_vdd VDD VSS 25.5f
.ends ain_pad
""")
    assert instances(text) == {"xa": ["PAD", "VDD"], "xb": ["VDD", "VSS"]}
    top = text.split(".subckt ain_pad", 1)[1]
    assert "rwell" not in top and "rrail" not in top and "cwire" not in top


def test_chain_of_two_lumps_merges_three_nets():
    text = view("""
.subckt ain_pad PAD VSS
xa PAD far leaf
r1 far middle 0.01
r2 middle VSS 1.83
xb middle PAD leaf
.ends ain_pad
""")
    assert instances(text) == {"xa": ["PAD", "VSS"], "xb": ["VSS", "PAD"]}


def test_subcircuits_included_without_their_loads():
    text = view("""
.subckt ain_pad PAD VSS
xa PAD VSS leaf
.ends ain_pad
""")
    assert text.index(".subckt leaf") < text.index(".subckt ain_pad")
    assert "xd A B sky130_fd_pr__diode_pd2nw_05v5" in text
    assert "cwire" not in text


# garbled netlists

@pytest.mark.parametrize("top", [
    ".subckt other PAD VSS\nxa PAD VSS leaf\n.ends other\n",
    ".subckt ain_pad PAD VSS\nxa PAD VSS leaf\n",
    ".subckt ain_pad PAD VSS\nxa PAD VSS\n.ends ain_pad\n",
    ".subckt ain_pad PAD VSS\nxa\n.ends ain_pad\n",
    ".subckt ain_pad PAD VSS\nxa PAD VSS leaf\nr1 PAD VSS 1\n.ends ain_pad\n",
])
def test_garbled_netlist_fails(top):
    with pytest.raises(lvs_view.NetlistError):
        view(top)


def test_project_view_keeps_every_instance():
    cells = lvs_view.library([(path.name, path.read_text()) for path in sorted((ROOT / "cells").glob("*.spice"))])
    text = lvs_view.derive(cells)
    assert set(instances(text)) == {tokens[0] for tokens in cells["ain_pad"].elements if tokens[0][0] in "xX"}
    assert not any(line.split()[0][0] in "rcRC" for line in text.split(".subckt ain_pad", 1)[1].splitlines()[1:]
                   if line.strip() and not line.startswith("."))
