import pytest

from spice import close, run

SHOOT_ROWS = ("shoot_rise_pct", "shoot_fall_pct", "shoot_pct")


# shoot-through charge from the two strap drops

def test_shoot_vdd_strap_first():
    found, log = run("dio_shoot", "dio_shoot_vdd_first")
    # only the overlap of the two pulses counts, and the load is 20 pF, not 15
    assert close(found["shoot_rise_pc"], 4.12), log
    assert close(found["shoot_fall_pc"], 2.0833)
    assert close(found["shoot_rise_pct"], 11.444)
    assert close(found["shoot_fall_pct"], 5.787)
    assert close(found["shoot_pct"], 11.444)


def test_shoot_vss_strap_first():
    found, log = run("dio_shoot", "dio_shoot_vss_first")
    assert close(found["shoot_rise_pc"], 2.0833), log
    assert close(found["shoot_fall_pc"], 4.12)
    assert close(found["shoot_pct"], 11.444)


def test_shoot_missing_strap_gives_nothing():
    found, log = run("dio_shoot", "dio_shoot_no_strap")
    for name in SHOOT_ROWS:
        assert name not in found, log


def test_shoot_edge_that_never_comes_gives_no_figure():
    found, log = run("dio_shoot", "dio_shoot_stuck_high")
    assert close(found["shoot_rise_pct"], 11.444), log
    assert "shoot_fall_pct" not in found
    assert "shoot_pct" not in found


# enable and disable times with the three-state test load

def test_enable_known_discharge():
    found, log = run("dio_enable", "dio_enable_known")
    assert close(found["enable_high_ns"], 0.455), log
    assert close(found["enable_low_ns"], 0.455)
    # 0.45 ns to the switch, then 15 ns x ln(1.62/1.44) and 15 ns x ln(1.8/1.62)
    assert close(found["disable_high_ns"], 2.217)
    assert close(found["disable_low_ns"], 2.030)


@pytest.mark.parametrize("case", ["dio_enable_no_pad", "dio_enable_oe_held", "dio_enable_never_driven"])
def test_disable_without_a_valid_run_gives_nothing(case):
    found, log = run("dio_enable", case)
    assert "disable_high_ns" not in found, log
    assert "disable_low_ns" not in found
