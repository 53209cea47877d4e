import sys

import numpy as np
import pytest

from spice import ROOT, close

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import equations, fit, netlist  # noqa: E402
import fit_model as bench  # noqa: E402

# the tt run of the model bench on the extracted core (fitted parameters)
TT_CLAMP = {"gain": 4.506e-4, "threshold": 0.833, "alpha": 1.073, "knee": 0.077}
TT_DIODE = {"saturation": 3.21e-13, "ideality": 1.363, "series": 0.0}
TT_BREAKDOWN = {"breakdown_v": 11.483, "breakdown_slope": 0.0337}
TT_WELL_OHM = 1.4167
TT_DOWN_OHM = 1.8293
TT_RAIL_OHM = 0.1401
TT_SUPPLY_V = 2.0854


def tt_pad(width_um):
    return equations.Pad(width_um=width_um, **TT_CLAMP, **TT_DIODE, well_ohm=TT_WELL_OHM,
                         rail_ohm=TT_RAIL_OHM, **TT_BREAKDOWN, down_ohm=TT_DOWN_OHM, temp_c=27.0)


def cells_text():
    return "\n".join((ROOT / "cells" / f"{cell}.spice").read_text()
                     for cell in ("rail_clamp", "rc_detector", "trigger_inverter", "clamp_unit"))


# equations, known answers

def test_noise_density_of_1_kohm_at_27_c():
    assert close(equations.noise_density(1.0, 1e3, 0.0, 27.0), 4.0708e-9, 0.001)


def test_noise_falls_by_root_two_at_the_pole():
    pole = 1.0 / (2 * np.pi * 1e3 * 1e-12)
    assert close(equations.noise_density(pole, 1e3, 1e-12, 27.0), 4.0708e-9 / np.sqrt(2), 0.001)


def test_clamp_voltage_inverts_clamp_current():
    voltage = np.array([1.2, 2.0, 3.5])
    current = equations.clamp_current(voltage, 300, **TT_CLAMP)
    assert np.allclose(equations.clamp_voltage(current, 300, **TT_CLAMP), voltage, rtol=1e-9)


def test_clamp_current_scales_with_width():
    assert close(equations.clamp_current(2.0, 3000, **TT_CLAMP), 10 * equations.clamp_current(2.0, 300, **TT_CLAMP))


def test_leakage_rises_by_its_activation_energy():
    # 1.12 eV from 27 C to 85 C, with the T^3 factor
    ratio = equations.leakage(85.0, 1.0, 1.12, 3.0) / equations.leakage(27.0, 1.0, 1.12, 3.0)
    kelvin = (27.0 + 273.15, 85.0 + 273.15)
    expected = (kelvin[1] / kelvin[0]) ** 3 * np.exp(1.12 / 8.617333e-5 * (1 / kelvin[0] - 1 / kelvin[1]))
    assert close(ratio, expected, 1e-4)
    assert ratio > 1000


def test_junction_cap_at_zero_bias_and_reverse():
    assert close(equations.junction_cap(0.0, 10e-15, 100e-15, 0.7, 0.5), 110e-15)
    assert close(equations.junction_cap(2.1, 0.0, 100e-15, 0.7, 0.5), 50e-15)


def ideal_pad(breakdown_v=1e3):
    # clamp 1 V + 1 ohm, no diode drop, no lumps, breakdown far away
    return equations.Pad(width_um=1.0, gain=1.0, threshold=1.0, alpha=1.0, knee=1e-4, saturation=1e6,
                         ideality=1.0, series=0.0, well_ohm=0.0, rail_ohm=0.0, breakdown_v=breakdown_v,
                         breakdown_slope=0.01, down_ohm=1.0, temp_c=27.0)


def test_tlp_plateau_solves_source_and_clamp():
    current, supply, pad = ideal_pad().tlp(76.5, 50.0)
    assert close(current, 75.5 / 51.0, 1e-4)
    assert close(supply, 1.0 + 75.5 / 51.0, 1e-4)
    assert close(pad, supply, 1e-4)


def test_largest_current_at_the_supply_limit():
    assert close(ideal_pad().largest_current(4.0), 3.0, 1e-4)


def test_rails_raise_the_supply_by_i_r():
    pad = ideal_pad()
    pad.rail_ohm = 0.5
    assert close(float(pad.supply(2.0)), 1.0 + 2.0 + 1.0, 1e-4)


def test_breakdown_takes_current_past_its_knee():
    # pad at 5 V: 4 A through the clamp; the knee at 4 V with 1 ohm passes about 1 A
    pad = ideal_pad(breakdown_v=4.0)
    current, supply, pad_v = pad.point(4.0)
    assert close(supply, 5.0, 1e-4) and close(pad_v, 5.0, 1e-4)
    shunt = current - 4.0
    assert 0.9 < shunt < 1.0
    assert close(float(equations.breakdown_voltage(shunt, 4.0, 0.01, 1.0)), 5.0, 1e-6)


def test_breakdown_lowers_the_supply_on_a_strong_source():
    far, near = ideal_pad(), ideal_pad(breakdown_v=4.0)
    assert near.tlp(300.0, 50.0)[1] < far.tlp(300.0, 50.0)[1] - 0.5
    assert close(near.tlp(76.5, 50.0)[1], far.tlp(76.5, 50.0)[1], 1e-6)


def test_tlp_refuses_a_dead_source():
    with pytest.raises(ValueError):
        ideal_pad().tlp(0.0, 50.0)


# fits, known answers

def test_clamp_fit_recovers_its_parameters():
    voltage = np.arange(0.0, 4.5, 0.025)
    current = equations.clamp_current(voltage, 300, **TT_CLAMP)
    found = fit.clamp(voltage, current, 300, 0.005)
    for name, value in TT_CLAMP.items():
        assert close(found[name], value, 0.01), name


def test_clamp_fit_catches_a_doubled_gain():
    voltage = np.arange(0.0, 4.5, 0.025)
    current = equations.clamp_current(voltage, 300, **TT_CLAMP)
    found = fit.clamp(voltage, 2 * current, 300, 0.005)
    assert close(found["gain"], 2 * TT_CLAMP["gain"], 0.01)


def test_clamp_fit_refuses_a_curve_off_its_law():
    voltage = np.arange(0.0, 4.5, 0.025)
    current = 0.1 * np.exp(voltage)
    with pytest.raises(fit.FitError):
        fit.clamp(voltage, current, 300, 0.005)


def test_diode_fit_recovers_its_parameters():
    current = np.linspace(0.01, 3.0, 300)
    voltage = equations.diode_voltage(current, 3e-13, 1.36, 0.2, 27.0)
    found = fit.diode(current, voltage, 27.0)
    assert close(found["saturation"], 3e-13, 0.02)
    assert close(found["ideality"], 1.36, 0.01)
    assert close(found["series"], 0.2, 0.01)


def test_breakdown_fit_recovers_its_knee():
    current = np.linspace(0.001, 2.0, 200)
    voltage = equations.breakdown_voltage(current, 11.48, 0.0337, 0.3)
    found = fit.breakdown(current, voltage)
    assert close(found["knee_v"], 11.48, 1e-6)
    assert close(found["slope_v"], 0.0337, 1e-6)
    assert close(found["series"], 0.3, 1e-6)


def test_breakdown_fit_refuses_a_forward_sweep():
    with pytest.raises(fit.FitError):
        fit.breakdown(np.linspace(0.001, 2.0, 20), -np.linspace(0.7, 1.0, 20))


def test_leakage_fit_recovers_its_law():
    temps = np.array([-20.0, 0.0, 27.0, 55.0, 85.0])
    current = equations.leakage(temps, 3.5e-13, 1.1, 2.0)
    found = fit.leakage(temps, current)
    assert close(found["at_reference"], 3.5e-13, 1e-6)
    assert close(found["activation_ev"], 1.1, 1e-6)
    assert close(found["exponent"], 2.0, 1e-6)


def test_leakage_fit_in_either_order():
    temps = np.array([85.0, -20.0, 55.0, 27.0, 0.0])
    current = equations.leakage(temps, 2e-12, 0.85, 1.5)
    assert close(fit.leakage(temps, current)["activation_ev"], 0.85, 1e-6)
    assert close(fit.leakage(temps[::-1], current[::-1])["activation_ev"], 0.85, 1e-6)


def test_leakage_fit_refuses_a_curve_off_its_law():
    temps = np.array([-20.0, 0.0, 27.0, 55.0, 85.0])
    current = np.array([1e-15, 1e-12, 1e-15, 1e-12, 1e-15])
    with pytest.raises(fit.FitError):
        fit.leakage(temps, current)


def test_junction_fit_recovers_its_parameters():
    reverse = np.arange(0.0, 5.01, 0.5)
    cap = equations.junction_cap(reverse, 9e-15, 290e-15, 0.67, 0.335)
    found = fit.junction(reverse, cap)
    assert close(found["zero_bias"], 290e-15, 0.01)
    assert close(found["grading"], 0.335, 0.01)
    assert close(float(equations.junction_cap(0.9, found["wire"], found["zero_bias"], found["potential"],
                                              found["grading"])),
                 float(equations.junction_cap(0.9, 9e-15, 290e-15, 0.67, 0.335)), 0.001)


def test_noise_fit_recovers_r_and_c():
    freq = np.logspace(0, 8, 41)
    density = equations.noise_density(freq, 999.0, 177e-15, 27.0)
    found = fit.noise(freq, density, 27.0)
    assert close(found["resistance"], 999.0, 0.001)
    assert close(found["capacitance"], 177e-15, 0.01)


def test_noise_fit_catches_a_doubled_resistor():
    freq = np.logspace(0, 8, 41)
    density = equations.noise_density(freq, 2000.0, 177e-15, 27.0)
    assert close(fit.noise(freq, density, 27.0)["resistance"], 2000.0, 0.001)


@pytest.mark.parametrize("x, y", [
    ([1.0, 2.0, float("nan"), 4.0, 5.0], [1.0, 2.0, 3.0, 4.0, 5.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0, 3.0, 4.0]),
    (["1", "2", "x", "4", "5"], [1.0, 2.0, 3.0, 4.0, 5.0]),
    ([], []),
])
def test_fits_refuse_garbled_points(x, y):
    with pytest.raises(fit.FitError):
        fit.junction(x, y)
    with pytest.raises(fit.FitError):
        fit.clamp(x, y, 300, 0.0)


def test_leakage_fit_refuses_a_signed_current():
    with pytest.raises(fit.FitError):
        fit.leakage([-20.0, 0.0, 27.0, 85.0], [1e-15, 1e-14, -1e-13, 1e-10])


# netlist reading

def test_rail_clamp_presents_its_full_width():
    # The architecture gives rail_clamp 3000 um of clamp width, and at typical
    # the model bench put the supply at 2.085 V with it.
    width, units = netlist.clamp_width(cells_text())
    plateau = tt_pad(width).tlp(76.5, 50.0)[1]
    assert (width, units) == (3000.0, 10), f"clamp width {width} um in {units} units, model plateau {plateau:.3f} V"
    assert close(plateau, TT_SUPPLY_V, 0.001), f"model plateau {plateau:.3f} V"


def test_fewer_units_raise_the_model_plateau():
    assert tt_pad(1500.0).tlp(76.5, 50.0)[1] > tt_pad(3000.0).tlp(76.5, 50.0)[1] + 0.5


def test_units_gated_elsewhere_are_not_counted():
    text = cells_text().replace("xunit3 VDD gate VSS", "xunit3 VDD trig VSS")
    assert netlist.clamp_width(text) == (2700.0, 9)


def test_unit_width_from_the_extracted_form():
    text = """.subckt clamp_unit VDD GATE VSS
X0 VSS GATE VDD VSS sky130_fd_pr__nfet_01v8 ad=4.35 pd=15.58 as=4.35 ps=15.58 w=15 l=0.18
X1 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 ad=4.35 pd=15.58 as=8.7
+ ps=31.16 w=15 l=0.18
.ends
"""
    assert netlist.unit_width(netlist.subcircuits(text)) == 30.0


@pytest.mark.parametrize("text", [
    ".subckt clamp_unit VDD GATE VSS\nX0 VSS GATE VDD VSS sky130_fd_pr__nfet_01v8 w=15 l=0.18\n",
    ".subckt clamp_unit VDD GATE VSS\nX0 VSS GATE VDD VSS sky130_fd_pr__nfet_01v8 l=0.18\n.ends\n",
    ".subckt clamp_unit VDD GATE VSS\n.ends\n",
    "",
])
def test_garbled_unit_netlists_fail(text):
    with pytest.raises(netlist.NetlistError):
        netlist.unit_width(netlist.subcircuits(text))


def test_rail_clamp_without_its_inverter_fails():
    text = cells_text().replace("xdriver trig gate VDD VSS trigger_inverter", "")
    with pytest.raises(netlist.NetlistError):
        netlist.clamp_width(text)


def test_spice_numbers():
    assert netlist.spice_number("5.4f") == pytest.approx(5.4e-15)
    assert netlist.spice_number("2meg") == pytest.approx(2e6)
    assert netlist.spice_number("15") == 15.0
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("f15")


# the bench's own readers

def test_error_is_relative_to_the_transistors_in_either_order():
    assert close(bench.error_pct(2.2, 2.0), 10.0, 1e-6)
    assert close(bench.error_pct(2.0, 2.2), 100 * 0.2 / 2.2, 1e-6)


def test_error_refuses_a_dead_transistor_figure():
    with pytest.raises(ValueError):
        bench.error_pct(2.0, 0.0)


def test_tlp_source_read_from_the_zap_deck():
    assert bench.tlp_source(ROOT / "benches" / "zap_ps.sp") == (76.5, 50.0)


def test_tlp_source_missing_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* no source\nrtlp source pad 50\n")
    with pytest.raises(RuntimeError):
        bench.tlp_source(deck)


def test_echoed_rows_and_garbled_rows():
    log = "leak -20 1e-15 2e-15\nnoise\nleak 85 5e-10 7e-10\n"
    temps, up, down = bench.echoed(log, "leak", 3)
    assert list(temps) == [-20.0, 85.0] and up[1] == 5e-10
    with pytest.raises(RuntimeError):
        bench.echoed("leak 27 1e-13\n", "leak", 3)
    with pytest.raises(RuntimeError):
        bench.echoed("nothing here\n", "leak", 3)


def test_table_missing_or_short_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench.table(tmp_path / "absent.txt", 2)
    short = tmp_path / "short.txt"
    short.write_text("x y\n1 2\n2 3\n")
    with pytest.raises(RuntimeError):
        bench.table(short, 2)


# HBM and pin-to-pin paths, known answers

def test_hbm_discharge_into_a_short():
    # 2 kV, 1.5 kohm, 7.5 uH, 100 pF: the same network as hbm_source
    times, current = equations.hbm_current(2000.0, 1500.0, 7.5e-6, 100e-12, lambda i: 0.0, 300e-9, 0.1e-9)
    peak = int(np.argmax(current))
    assert close(current[peak], 1.2205, 1e-3)
    assert close(times[peak], 17.9e-9, 0.01)
    # past the peak only the slow pole of the series RLC is left, 145 ns
    slow = 2 * 7.5e-6 / (1500.0 - np.sqrt(1500.0 ** 2 - 4 * 7.5e-6 / 100e-12))
    late = times.searchsorted([150e-9, 250e-9])
    assert close(np.log(current[late[0]] / current[late[1]]), 100e-9 / slow, 1e-3)


def test_hbm_peak_falls_with_the_load_voltage():
    # a fixed 200 V load leaves 1800 V to drive the same linear network
    _, short = equations.hbm_current(2000.0, 1500.0, 7.5e-6, 100e-12, lambda i: 0.0, 60e-9, 0.1e-9)
    _, loaded = equations.hbm_current(2000.0, 1500.0, 7.5e-6, 100e-12, lambda i: 200.0, 60e-9, 0.1e-9)
    assert close(loaded.max(), 0.9 * short.max(), 1e-4)


@pytest.mark.parametrize("level,ohm", [(0.0, 1500.0), (2000.0, 0.0)])
def test_hbm_refuses_a_dead_network(level, ohm):
    with pytest.raises(ValueError):
        equations.hbm_current(level, ohm, 7.5e-6, 100e-12, lambda i: 0.0, 60e-9, 0.1e-9)


def test_hbm_supply_at_the_peak_current():
    # supply 1 V + 1 ohm times the current, pad at the supply
    peak, supply, pad = ideal_pad().hbm(2000.0, 1500.0, 7.5e-6, 100e-12)
    _, reference = equations.hbm_current(2000.0, 1500.0, 7.5e-6, 100e-12, lambda i: 1.0 + i, 60e-9, 0.1e-9)
    assert close(peak, reference.max(), 1e-3)
    assert close(supply, 1.0 + peak, 1e-3)
    assert close(pad, supply, 1e-3)


def ideal_path():
    # ideal diodes both ways, so the rail-to-rail supply alone stands between the pads
    return equations.PinToPin(pad=ideal_pad(), saturation=1e6, ideality=1.0, series=0.0)


def test_pin_to_pin_shares_the_current_between_both_clamps():
    # I = (76.5 - 1 - I / 2) / 50 with each clamp at 1 V + 1 ohm times its half
    current, supply, pad = ideal_path().tlp(76.5, 50.0)
    assert close(current, 75.5 / 50.5, 1e-4)
    assert close(supply, 1.0 + current / 2, 1e-4)
    assert close(pad, supply, 1e-3)


def test_pin_to_pin_adds_both_diodes_and_the_wells():
    path = ideal_path()
    path.series = 2.0
    path.pad.well_ohm = 1.0
    current, supply, pad = path.tlp(76.5, 50.0)
    assert close(current, 75.5 / 53.5, 1e-4)
    assert close(pad - supply, 3.0 * current, 1e-3)


def test_pin_to_pin_refuses_a_dead_source():
    with pytest.raises(ValueError):
        ideal_path().tlp(76.5, 0.0)


def test_hbm_network_read_from_the_tester():
    assert netlist.hbm_network((ROOT / "benches" / "hbm_tester.inc").read_text()) == pytest.approx(
        (2000.0, 1500.0, 7.5e-6, 100e-12))


@pytest.mark.parametrize("text", [
    ".subckt hbm_tester a b\nr1 a c 1.5k\nl1 c b 7.5u\nc1 d c 100p\n.ends\n",
    ".subckt hbm_tester a b level=2k\nr1 a c 1.5k\nc1 d c 100p\n.ends\n",
    ".subckt hbm_tester a b level=2k\nr1 a c 1.5k\nl1 c b 7.5u\nc1 d c 100p\nc2 d a 100p\n.ends\n",
])
def test_hbm_network_without_a_level_or_element_fails(text):
    with pytest.raises(netlist.NetlistError):
        netlist.hbm_network(text)


def test_tlp_source_read_for_another_pin():
    assert bench.tlp_source(ROOT / "benches" / "pin_to_pin.sp", pin="pad1") == (81.5, 50.0)
    with pytest.raises(RuntimeError):
        bench.tlp_source(ROOT / "benches" / "pin_to_pin.sp")
