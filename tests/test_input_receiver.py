import pytest

from spice import close, run

SCHMITT = ("rising_fraction", "falling_fraction", "hysteresis_v")
RECEIVE = ("rise_ns", "fall_ns", "delay_ns")
PULLS = ("pull_up_kohm", "pull_down_kohm")
LEAK = ("pad_na", "supply_na")


# Schmitt thresholds

def test_schmitt_known_thresholds():
    found, log = run("dio_schmitt", "dio_schmitt_known")
    assert close(found["rising_fraction"], 0.62), log
    assert close(found["falling_fraction"], 0.45)
    assert close(found["hysteresis_v"], 0.306)


def test_schmitt_fractions_follow_the_supply():
    found, log = run("dio_schmitt", "dio_schmitt_low_supply")
    assert close(found["rising_fraction"], 0.65), log
    assert close(found["falling_fraction"], 0.35)
    assert close(found["hysteresis_v"], 0.486)


@pytest.mark.parametrize("case", ["dio_schmitt_no_y", "dio_schmitt_no_pad", "dio_schmitt_stuck",
                                  "dio_schmitt_inverted"])
def test_schmitt_bad_trace_gives_no_figure(case):
    found, log = run("dio_schmitt", case)
    for name in SCHMITT:
        assert name not in found, log


# PAD to Y

def test_receive_known_delays():
    found, log = run("dio_receive", "dio_receive_known")
    assert close(found["rise_ns"], 0.3), log
    assert close(found["fall_ns"], 0.7)
    assert close(found["delay_ns"], 0.7)


def test_receive_worst_in_the_other_order():
    found, log = run("dio_receive", "dio_receive_slow_rise")
    assert close(found["rise_ns"], 0.7), log
    assert close(found["fall_ns"], 0.3)
    assert close(found["delay_ns"], 0.7)


@pytest.mark.parametrize("case", ["dio_receive_no_y", "dio_receive_stuck", "dio_receive_early"])
def test_receive_bad_trace_gives_no_figure(case):
    found, log = run("dio_receive", case)
    for name in RECEIVE:
        assert name not in found, log


# pull resistance

def test_pulls_known_resistances():
    found, log = run("dio_pulls", "dio_pulls_known")
    assert close(found["pull_up_kohm"], 40), log
    assert close(found["pull_down_kohm"], 70)


def test_pulls_are_not_swapped():
    found, log = run("dio_pulls", "dio_pulls_swapped")
    assert close(found["pull_up_kohm"], 70), log
    assert close(found["pull_down_kohm"], 40)


@pytest.mark.parametrize("case", ["dio_pulls_no_source", "dio_pulls_reversed", "dio_pulls_weak_source"])
def test_pulls_bad_trace_gives_no_figure(case):
    found, log = run("dio_pulls", case)
    for name in PULLS:
        assert name not in found, log


# supply current with IE low

def test_idle_known_current():
    found, log = run("dio_idle", "dio_idle_known")
    assert close(found["idle_ua"], 0.5), log


@pytest.mark.parametrize("case", ["dio_idle_y_high", "dio_idle_pad_low", "dio_idle_no_supply"])
def test_idle_bad_state_gives_no_figure(case):
    found, log = run("dio_idle", case)
    assert "idle_ua" not in found, log


# pad and supply leakage

@pytest.mark.parametrize("case", ["dio_leak_known", "dio_leak_other_order"])
def test_leak_takes_the_larger_state(case):
    found, log = run("dio_leak", case)
    assert close(found["pad_na"], 60), log
    assert close(found["supply_na"], 70)


@pytest.mark.parametrize("case", ["dio_leak_no_source", "dio_leak_pad_stays_low"])
def test_leak_bad_trace_gives_no_figure(case):
    found, log = run("dio_leak", case)
    for name in LEAK:
        assert name not in found, log
