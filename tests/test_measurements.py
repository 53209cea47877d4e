import pytest

from spice import bench_controls, close, run



# TLP current gate

def test_zap_ps_figures_when_delivered():
    found, log = run("zap_ps", "zap_ps_delivered")
    assert close(found["current_a"], 1.37), log
    assert close(found["supply_peak_v"], 2.5)
    assert close(found["gate_peak_v"], 3.2)


def test_zap_ps_withholds_below_rated_current():
    found, log = run("zap_ps", "zap_ps_short")
    assert close(found["current_a"], 1.29), log
    assert "supply_peak_v" not in found
    assert "gate_peak_v" not in found


def test_zap_ps_missing_source_gives_nothing():
    found, log = run("zap_ps", "zap_ps_no_source")
    assert "current_a" not in found
    assert "supply_peak_v" not in found


@pytest.mark.parametrize("bench", ["zap_ps", "zap_ns"])
def test_reversed_pulse_gives_no_figure(bench):
    found, log = run(bench, f"{bench}_reversed")
    assert close(found["current_a"], -1.37), log
    for name in ("supply_peak_v", "gate_peak_v", "gate_min_v"):
        assert name not in found


def test_zap_ns_keeps_sign_of_the_minimum():
    found, log = run("zap_ns", "zap_ns_delivered")
    assert close(found["current_a"], 1.37), log
    assert close(found["gate_min_v"], -0.9)


# edge window

def test_zap_ds_edge_window_takes_the_early_spike():
    found, log = run("zap_ds", "zap_ds_edge")
    assert close(found["edge_peak_v"], 3.0), log
    assert close(found["supply_peak_v"], 3.5)
    assert close(found["current_a"], 1.486)


def test_zap_ds_edge_window_ignores_a_late_spike():
    found, log = run("zap_ds", "zap_ds_late_spike")
    assert found["edge_peak_v"] < 2.0, log
    assert close(found["supply_peak_v"], 3.8)


# worst over the two fast modes

@pytest.mark.parametrize("case,expected", [("zap_fast_ps_worst", 4.0), ("zap_fast_ds_worst", 4.0)])
def test_zap_fast_worst_in_either_order(case, expected):
    found, log = run("zap_fast", case)
    assert close(found["supply_peak_v"], expected), log


# hold time

def test_hold_gate_first():
    found, log = run("hold", "hold_gate_first")
    # the gate crosses half of 2.2 V at 600 + 200 * 0.9 / 1.9 ns
    assert close(found["on_ns"], 600 + 200 * 0.9 / 1.9 - 5), log


def test_hold_supply_first():
    found, log = run("hold", "hold_supply_first")
    assert close(found["on_ns"], 595), log


def test_hold_without_an_end_event_gives_no_figure():
    found, log = run("hold", "hold_no_event")
    assert "on_ns" not in found, log


def test_hold_without_the_gate_node_gives_no_figure():
    found, log = run("hold", "hold_no_gate")
    assert "on_ns" not in found, log


# supply current and leakage

def test_powerup_peak_in_milliamps():
    found, log = run("powerup", "powerup_known")
    assert close(found["peak_ma"], 2.0, 0.02), log


def test_step_ignores_the_settling_microsecond():
    found, log = run("step", "step_known")
    assert close(found["peak_ma"], 2.0, 0.02), log


def test_leak_scales_to_nanoamps():
    found, log = run("leak", "leak_known")
    assert close(found["supply_na"], 100, 0.02), log
    assert close(found["pad_na"], 0.5, 0.02)


def test_pad_cap_subtracts_the_bare_input_at_half_supply():
    found, log = run("pad_cap", "pad_cap_known")
    # the junction at 0.9 V of reverse bias, not at the sweep's ends
    assert close(found["added_pf"], 1 / (1 + 0.9) ** 0.5), log
    assert close(found["added_pf_0"], 1 / (1 + 1.8) ** 0.5)
    assert close(found["pad_v_6"], 1.8)


def test_bench_without_control_block_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_controls("no_such_bench")
