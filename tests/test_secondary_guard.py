from spice import close, run



def test_core_over_vdd_once_settled():
    found, log = run("guard", "guard_known")
    assert close(found["current_a"], 1e-3), log
    assert close(found["core_over_vdd_v"], 2.5 - 1.62)


def test_core_over_vdd_withheld_at_half_the_current():
    found, log = run("guard", "guard_short")
    assert close(found["current_a"], 0.5e-3), log
    assert "core_over_vdd_v" not in found


def test_core_over_vdd_withheld_for_current_drawn_out_of_pad():
    found, log = run("guard", "guard_reversed")
    assert close(found["current_a"], -1e-3), log
    assert "core_over_vdd_v" not in found


def test_core_over_vdd_missing_sense_gives_nothing():
    found, log = run("guard", "guard_no_source")
    assert "current_a" not in found, log
    assert "core_over_vdd_v" not in found


def test_core_over_vdd_missing_core_gives_nothing():
    found, log = run("guard", "guard_no_core")
    assert close(found["current_a"], 1e-3), log
    assert "core_over_vdd_v" not in found
