import shutil
import subprocess

import pytest

from spice import ROOT, close, run, run_deck

# the tester into a short, from the closed form of its series RLC
PEAK_A = 1.2205
RISE_NS = 8.64
DECAY_NS = 150.0

VOLTAGES = ("supply_peak_v", "gate_peak_v", "gate_min_v")


def source_deck(root, folder):
    """Figures of benches/hbm_source.sp run whole under ROOT=root."""
    return run_deck(root / "benches" / "hbm_source.sp", root, folder)


# source waveform

def test_source_known_pulse():
    found, log = run("hbm_source", "hbm_source_known")
    assert close(found["peak_a"], 1.3), log
    # 10 % at 7 ns, 90 % at 23 ns, 36.8 % at 25 + 200 * 0.632 ns
    assert close(found["rise_ns"], 16)
    assert close(found["decay_ns"], 200 * 0.632)


def test_source_slow_rise_and_fast_decay():
    found, log = run("hbm_source", "hbm_source_slow_rise")
    assert close(found["peak_a"], 2.0), log
    # 10 % at 20 ns, 90 % at 100 ns, 36.8 % at 110 + 20 * 0.632 ns
    assert close(found["rise_ns"], 80)
    assert close(found["decay_ns"], 20 * 0.632)


@pytest.mark.parametrize("case", ["hbm_source_no_short", "hbm_source_reversed", "hbm_source_cut"])
def test_source_gives_no_figure(case):
    found, log = run("hbm_source", case)
    assert not {"peak_a", "rise_ns", "decay_ns"} & found.keys(), log


def test_source_deck_matches_the_hand_run(tmp_path):
    found, log = source_deck(ROOT, tmp_path)
    assert close(found["peak_a"], PEAK_A), log
    assert close(found["rise_ns"], RISE_NS)
    assert close(found["decay_ns"], DECAY_NS)


def test_source_without_inductance_rises_too_fast(tmp_path):
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    for name in ("hbm_source.sp", "hbm_tester.inc"):
        shutil.copy(ROOT / "benches" / name, copy / "benches" / name)
    patch = ROOT / "tests" / "faults" / "hbm_without_inductance.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    found, log = source_deck(copy, tmp_path)
    assert found["rise_ns"] < 2, log
    assert 1.20 <= found["peak_a"] <= 1.48
    assert 130 <= found["decay_ns"] <= 170


# worse of the edge run and the whole run

@pytest.mark.parametrize("case,supply,gate", [("hbm_ps_delivered", 2.5, 2.9), ("hbm_ps_gate_spike", 2.4, 3.3)])
def test_ps_takes_the_worse_run(case, supply, gate):
    found, log = run("hbm_ps", case)
    assert close(found["peak_a"], 1.25), log
    assert close(found["supply_peak_v"], supply)
    assert close(found["gate_peak_v"], gate)


def test_ds_takes_the_worse_run():
    found, log = run("hbm_ds", "hbm_ds_delivered")
    assert close(found["peak_a"], 1.25), log
    assert close(found["supply_peak_v"], 2.0)
    assert close(found["gate_peak_v"], 1.2)


@pytest.mark.parametrize("case,expected", [("hbm_ns_positive_spike", -0.9), ("hbm_ns_negative_spike", -1.3)])
def test_ns_keeps_the_sign_of_the_minimum(case, expected):
    found, log = run("hbm_ns", case)
    assert close(found["peak_a"], 1.25), log
    assert close(found["gate_min_v"], expected)


# delivered current gate

def test_ps_withholds_below_the_least_peak():
    found, log = run("hbm_ps", "hbm_ps_weak")
    assert close(found["peak_a"], 1.15), log
    assert not set(VOLTAGES) & found.keys()


@pytest.mark.parametrize("bench,case", [("hbm_ps", "hbm_ps_no_source"), ("hbm_ps", "hbm_ps_reversed"),
                                        ("hbm_ps", "hbm_ps_cut"), ("hbm_ns", "hbm_ns_reversed")])
def test_zap_gives_no_figure(bench, case):
    found, log = run(bench, case)
    assert not {"peak_a", *VOLTAGES} & found.keys(), log


def test_ds_without_the_gate_node_gives_no_gate_figure():
    found, log = run("hbm_ds", "hbm_ds_no_core")
    assert close(found["supply_peak_v"], 2.0), log
    assert "gate_peak_v" not in found
