import pytest

from spice import case_text, close, run, run_text

ROWS = ("supply_peak_v", "gate_peak_v", "supply_plateau_v", "clamp_a")


def run_alone(case):
    """Figures printed by tests/cases/CASE.sp run as a deck of its own."""
    return run_text(f"* {case}\n{case_text(case)}.end\n")


# figures of the powered zap

def test_powered_known_figures():
    found, log = run("powered", "powered_known")
    assert close(found["trig_lag_mv"], 3.0), log
    assert close(found["current_a"], 1.37)
    # the 3.6 V and 4.8 V spikes come before the pulse and must not count
    assert close(found["supply_peak_v"], 3.4)
    assert close(found["gate_peak_v"], 4.2)
    # 3.0 to 3.2 V and 1.1 to 1.3 A over the last 20 ns of the top
    assert close(found["supply_plateau_v"], 3.1)
    # 0.12 V over the stand-in's 0.1 ohm lump, not the cell's 0.066 ohm
    assert close(found["clamp_a"], 1.2)


@pytest.mark.parametrize("case", ["powered_trig_lagging", "powered_trig_leading"])
def test_powered_withholds_an_unsettled_trig(case):
    found, log = run("powered", case)
    assert close(found["trig_lag_mv"], 10.0), log
    for name in ROWS:
        assert name not in found


def test_powered_withholds_below_rated_current():
    found, log = run("powered", "powered_short")
    assert close(found["current_a"], 1.29), log
    for name in ROWS:
        assert name not in found


def test_powered_reversed_pulse_gives_no_figure():
    found, log = run("powered", "powered_reversed")
    assert close(found["current_a"], -1.37), log
    for name in ROWS:
        assert name not in found


def test_powered_missing_source_gives_nothing():
    found, log = run("powered", "powered_no_source")
    assert "current_a" not in found, log
    for name in ROWS:
        assert name not in found


def test_powered_missing_trig_gives_nothing():
    found, log = run("powered", "powered_no_trig")
    assert "trig_lag_mv" not in found, log
    for name in ROWS:
        assert name not in found


def test_powered_missing_strap_gives_no_clamp_current():
    found, log = run("powered", "powered_no_strap")
    assert "clamp_a" not in found, log


# regulator that sources only

def test_regulator_sinks_nothing_above_its_setpoint():
    found, log = run_alone("powered_regulator_above")
    assert abs(found["near_a"]) < 1e-9, log
    assert abs(found["far_a"]) < 1e-9


def test_regulator_sources_below_its_setpoint():
    found, log = run_alone("powered_regulator_below")
    # 10 S over 5 mV, then the 100 mA limit
    assert close(found["near_a"], 0.05), log
    assert close(found["far_a"], 0.1)
