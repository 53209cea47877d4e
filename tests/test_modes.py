import sys

import pytest

from spice import ROOT, close, run

sys.path.insert(0, str(ROOT / "benches"))
import modes  # noqa: E402



def result(supply, current=1.45):
    return {"supply_v": supply, "current_a": current}


# one mode's measurement

def test_mode_takes_the_swing_as_a_magnitude():
    found, log = run("mode", "mode_supply_negative")
    assert close(found["supply_v"], 3.0), log
    assert close(found["current_a"], 1.43)


def test_mode_swing_is_across_the_rails_not_to_ground():
    found, log = run("mode", "mode_floating_ground")
    assert close(found["supply_v"], 2.0), log


def test_mode_current_against_the_pulse_is_negative():
    found, log = run("mode", "mode_reversed")
    assert close(found["current_a"], -1.4), log


# worst over the six modes

@pytest.mark.parametrize("worst_mode", ["ps", "dsn"])
def test_worst_supply_in_either_order(worst_mode):
    results = {mode: result(1.0) for mode in modes.MODES}
    results[worst_mode] = result(3.0)
    results["nd"] = result(2.0)
    current, supply = modes.worst(results)
    assert supply == 3.0
    assert current == 1.45


@pytest.mark.parametrize("short_mode", ["ps", "dsn"])
def test_one_short_mode_withholds_the_supply(short_mode):
    results = {mode: result(2.0) for mode in modes.MODES}
    results[short_mode] = result(1.0, current=1.32)
    current, supply = modes.worst(results)
    assert current == 1.32
    assert supply is None


def test_a_missing_mode_fails():
    results = {mode: result(2.0) for mode in modes.MODES if mode != "nd"}
    with pytest.raises(ValueError):
        modes.worst(results)


def test_a_run_without_figures_fails():
    with pytest.raises(ValueError):
        modes.figures("doAnalyses: TRAN:  Timestep too small\ncurrent_a = 1.4\n")


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        modes.figures("current_a = 1.4\nsupply_v = nan\n")


# stress wiring

@pytest.mark.parametrize("mode,stressed,sign,grounded,floating", [
    ("ps", "pad", "", "vss", "vdd"),
    ("nd", "pad", "-", "vdd", "vss"),
    ("dsn", "vdd", "-", "vss", "pad"),
])
def test_deck_wires_the_mode(mode, stressed, sign, grounded, floating):
    deck = modes.deck(mode, "header.spice", "cells.spice")
    assert f"rtlp source {stressed} 50" in deck
    assert f"110n {sign}76.5 120n 0)" in deck
    assert f"vtie {grounded} 0 0" in deck
    assert f"rfloat_{floating} {floating} 0 1g" in deck
    assert "@" not in deck
