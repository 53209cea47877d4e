from spice import close, run


def test_diode_cap_sums_both_rails():
    found, log = run("diode_cap", "diode_cap_known")
    assert close(found["added_pf"], 1.2), log


def test_diode_cap_missing_source_gives_nothing():
    found, log = run("diode_cap", "diode_cap_no_source")
    assert "added_pf" not in found, log


def test_diode_cap_withheld_for_an_inductive_pad():
    found, log = run("diode_cap", "diode_cap_inductive")
    assert "added_pf" not in found, log
