import pytest

from spice import close, run

GATE_FIGURES = ("gate_peak_v", "gate_min_v", "gate_peak_v_1", "gate_min_v_1", "gate_peak_v_2", "gate_min_v_2")


# known answers, every figure against VSS

def test_figures_are_taken_against_vss():
    found, log = run("pin_to_pin", "pin_to_pin_known")
    assert close(found["current_a"], 1.37), log
    # against ground these would read 4.0, 4.7 and 0
    assert close(found["supply_peak_v"], 2.5)
    assert close(found["supply_plateau_v"], 2.0)
    assert close(found["gate_peak_v"], 3.2)
    assert close(found["gate_min_v"], -0.8)


def test_gate_min_keeps_its_sign():
    found, log = run("pin_to_pin", "pin_to_pin_known")
    assert found["gate_min_v"] < 0, log
    assert found["gate_min_v_1"] < found["gate_min_v_2"] < 0


def test_supply_is_a_magnitude():
    found, log = run("pin_to_pin", "pin_to_pin_cell2_worse")
    # the reversal at 130 ns outweighs the 2.0 V top
    assert close(found["supply_peak_v"], 2.8), log


def test_edge_run_catches_a_spike_between_the_whole_run_steps():
    found, log = run("pin_to_pin", "pin_to_pin_edge_spike")
    assert close(found["supply_peak_v"], 3.0), log
    assert close(found["supply_plateau_v"], 2.0)
    assert close(found["gate_peak_v_2"], 3.9)
    assert close(found["gate_peak_v"], 3.9)
    assert close(found["gate_peak_v_1"], 3.2)


# worst gate over the two cells

@pytest.mark.parametrize("case,cell_1,cell_2,worst", [
    ("pin_to_pin_known", (3.2, -0.8), (2.0, -0.5), (3.2, -0.8)),
    ("pin_to_pin_cell2_worse", (2.4, -0.3), (3.6, -1.1), (3.6, -1.1)),
])
def test_worst_gate_in_either_cell(case, cell_1, cell_2, worst):
    found, log = run("pin_to_pin", case)
    assert close(found["gate_peak_v_1"], cell_1[0]), log
    assert close(found["gate_min_v_1"], cell_1[1])
    assert close(found["gate_peak_v_2"], cell_2[0])
    assert close(found["gate_min_v_2"], cell_2[1])
    assert close(found["gate_peak_v"], worst[0])
    assert close(found["gate_min_v"], worst[1])


# current gate and missing inputs

# below the rated current, and with no VSS to take the supply and gates against
@pytest.mark.parametrize("case,current", [("pin_to_pin_short", 1.29), ("pin_to_pin_no_vss", 1.37)])
def test_gives_the_current_but_no_supply_or_gate(case, current):
    found, log = run("pin_to_pin", case)
    assert close(found["current_a"], current), log
    for name in ("supply_peak_v",) + GATE_FIGURES:
        assert name not in found, log


def test_missing_source_gives_nothing():
    found, log = run("pin_to_pin", "pin_to_pin_no_source")
    for name in ("current_a", "supply_peak_v") + GATE_FIGURES:
        assert name not in found, log


def test_missing_core_gives_no_worst_gate():
    found, log = run("pin_to_pin", "pin_to_pin_no_core2")
    assert close(found["gate_peak_v_1"], 3.2), log
    for name in ("gate_peak_v", "gate_min_v", "gate_peak_v_2", "gate_min_v_2"):
        assert name not in found
