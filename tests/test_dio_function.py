import pytest

from spice import close, run


# wrong samples of the function bench

@pytest.mark.parametrize("case, wrong", [
    ("dio_function_known", 0),
    ("dio_function_stuck_low", 12),
    ("dio_function_ignores_enable", 1),
    ("dio_function_slow", 18),
])
def test_function_counts_wrong_samples(case, wrong):
    found, log = run("dio_function", case)
    assert found["wrong_samples"] == wrong, log


def test_function_missing_output_gives_no_figure():
    found, log = run("dio_function", "dio_function_no_y")
    assert "wrong_samples" not in found, log


# clamp current while the pad toggles

TOGGLE_ROWS = ("clamp_ma", "droop_mv", "overshoot_mv")


def test_toggle_known_figures():
    found, log = run("dio_toggle", "dio_toggle_known")
    assert close(found["trig_lag_mv"], 3.0), log
    # 0.4 mV over the stand-in's 0.1 ohm lump, not the cell's 0.066 ohm; the
    # 20 mA and 0.3 V spikes before 100 ns must not count
    assert close(found["clamp_ma"], 4.0)
    assert close(found["droop_mv"], 50.0)
    assert close(found["overshoot_mv"], 30.0)


@pytest.mark.parametrize("case", ["dio_toggle_trig_lagging", "dio_toggle_pad_stuck"])
def test_toggle_withholds_an_invalid_run(case):
    found, log = run("dio_toggle", case)
    for name in TOGGLE_ROWS:
        assert name not in found, log


def test_toggle_missing_strap_gives_no_clamp_current():
    found, log = run("dio_toggle", "dio_toggle_no_strap")
    assert "clamp_ma" not in found, log
