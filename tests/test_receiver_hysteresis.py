import pytest

from spice import close, run

FIGURES = ("rising_v", "falling_v", "hysteresis_v")


def test_known_thresholds():
    found, log = run("receiver_hysteresis", "receiver_hysteresis_known")
    assert close(found["rising_v"], 1.116), log
    assert close(found["falling_v"], 0.81)
    assert close(found["hysteresis_v"], 0.306)


def test_thresholds_at_a_low_supply():
    found, log = run("receiver_hysteresis", "receiver_hysteresis_low_supply")
    assert close(found["rising_v"], 1.053), log
    assert close(found["falling_v"], 0.567)
    assert close(found["hysteresis_v"], 0.486)


def test_rising_threshold_comes_from_the_up_ramp():
    found, log = run("receiver_hysteresis", "receiver_hysteresis_reversed")
    assert close(found["rising_v"], 0.81), log
    assert close(found["falling_v"], 1.116)
    assert close(found["hysteresis_v"], -0.306)


@pytest.mark.parametrize("case", ["receiver_hysteresis_no_core", "receiver_hysteresis_no_y",
                                  "receiver_hysteresis_inverted", "receiver_hysteresis_stuck"])
def test_bad_trace_gives_no_figure(case):
    found, log = run("receiver_hysteresis", case)
    for name in FIGURES:
        assert name not in found, log
