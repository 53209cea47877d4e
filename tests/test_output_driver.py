import pytest

from spice import close, run

SHOOT_ROWS = ("shoot_rise_pct", "shoot_fall_pct", "shoot_pct")
DRIVE_ROWS = ("vol_2ma_v", "vol_8ma_v", "voh_drop_2ma_v", "voh_drop_8ma_v")
DELAY_ROWS = ("delay_fast_rise_ns", "delay_fast_fall_ns", "delay_slow_rise_ns", "delay_slow_fall_ns")


# output levels, each from its own window

def test_drive_known_levels():
    found, log = run("dio_drive", "dio_drive_known")
    assert close(found["vol_2ma_v"], 0.2), log
    assert close(found["vol_8ma_v"], 0.3)
    assert close(found["voh_drop_2ma_v"], 0.2)
    assert close(found["voh_drop_8ma_v"], 0.3)


def test_drive_missing_pad_gives_nothing():
    found, log = run("dio_drive", "dio_drive_no_pad")
    for name in DRIVE_ROWS:
        assert name not in found, log


# A to PAD, each edge in its own window

def test_delay_known_edges():
    found, log = run("dio_delay", "dio_delay_known")
    # 50 % of a 0.1 ns A edge to 50 % of a 0.2 ns PAD edge
    assert close(found["delay_fast_rise_ns"], 1.5), log
    assert close(found["delay_fast_fall_ns"], 1.8)
    assert close(found["delay_slow_rise_ns"], 3.5)
    assert close(found["delay_slow_fall_ns"], 4.1)


def test_delay_edges_are_not_swapped():
    found, log = run("dio_delay", "dio_delay_swapped")
    assert close(found["delay_fast_rise_ns"], 1.8), log
    assert close(found["delay_fast_fall_ns"], 1.5)


def test_delay_missing_pad_gives_nothing():
    found, log = run("dio_delay", "dio_delay_no_pad")
    for name in DELAY_ROWS:
        assert name not in found, log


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
