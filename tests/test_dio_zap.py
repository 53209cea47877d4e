import sys

import pytest

from spice import ROOT, close

sys.path.insert(0, str(ROOT / "benches"))
import dio_zap  # noqa: E402

CASES = ROOT / "tests" / "cases"


def simulate(case, folder, mode="ps", shorted=False):
    includes = [str(CASES / "dio_zap_stand_ins.sp"), str(CASES / f"{case}.sp")]
    found, count = dio_zap.simulate(mode, folder / case, includes, shorted)
    return found


def state(current=1.45, supply=2.0, core_max=3.0, core_min=-0.5, share=20.0, span=5.0):
    return {"current_a": current, "supply_v": supply, "core_max_v": core_max, "core_min_v": core_min,
            "driver_share_pct": share, "thick_oxide_v": span, "thick_oxide_device": "m.xdut.x1 dg"}


# one mode in three states, on stub cells of known answers

def test_share_supply_core_and_span_of_each_state(tmp_path):
    found = simulate("dio_zap_pmos_worse", tmp_path)
    for name in ("off", "nmos"):
        assert close(found[name]["current_a"], 1.458491, 1e-4)
        assert close(found[name]["supply_v"], 1.458491, 1e-4)
        assert close(found[name]["core_max_v"], 1.787736, 1e-4)
        assert close(found[name]["driver_share_pct"], 27.4256, 1e-4)
        assert close(found[name]["thick_oxide_v"], 4.575472, 1e-4)
    assert close(found["pmos"]["driver_share_pct"], 41.3127, 1e-4)
    assert close(found["pmos"]["thick_oxide_v"], 8.883178, 1e-4)


@pytest.mark.parametrize("case,worse,current,supply,core,share,span", [
    ("dio_zap_pmos_worse", "pmos", 1.452336, 2.178505, 1.941589, 41.3127, 8.883178),
    ("dio_zap_nmos_worse", "nmos", 1.445455, 2.536364, 2.113636, 41.5094, 9.227273),
])
def test_worst_state_in_either_order(tmp_path, case, worse, current, supply, core, share, span):
    found = simulate(case, tmp_path)
    least, figures = dio_zap.worst({"ps": found})
    assert close(least, current, 1e-4)
    assert close(figures["supply_peak_v"], supply, 1e-4)
    assert close(figures["core_peak_v"], core, 1e-4)
    assert close(figures["driver_share_pct"], share, 1e-4)
    assert close(figures["thick_oxide_v"], span, 1e-4)
    assert found[worse]["driver_share_pct"] == figures["driver_share_pct"]


def test_negative_pulse_gives_a_positive_share_and_current(tmp_path):
    found = simulate("dio_zap_negative", tmp_path, mode="ns")
    least, figures = dio_zap.worst({"ns": found})
    assert close(least, 1.458491, 1e-4)
    assert close(figures["driver_share_pct"], 27.4256, 1e-4)
    assert close(figures["supply_peak_v"], 1.458491, 1e-4)
    assert close(figures["core_min_v"], -1.787736, 1e-4)
    assert close(figures["thick_oxide_v"], 4.575472, 1e-4)


def test_share_with_the_well_lump_and_with_it_shorted(tmp_path):
    lumped = simulate("dio_zap_wells", tmp_path)
    shorted = simulate("dio_zap_wells", tmp_path / "shorted", shorted=True)
    assert close(lumped["off"]["driver_share_pct"], 16.0, 1e-4)
    assert close(lumped["off"]["current_a"], 1.452164, 1e-4)
    assert close(shorted["off"]["driver_share_pct"], 30.7692, 1e-4)
    assert close(shorted["off"]["current_a"], 1.460352, 1e-4)


def test_a_short_pulse_prints_only_its_current(tmp_path):
    found = simulate("dio_zap_short", tmp_path)
    lines = dio_zap.report({"ps": found}, {"ps": 1})
    figures = [line for line in lines if not line.startswith("*")]
    assert all(line.startswith("current_a") for line in figures)
    assert "current_a = 1.2468" in lines


# runs that must fail

def test_a_cell_without_thick_oxide_devices_fails(tmp_path):
    with pytest.raises(RuntimeError):
        simulate("dio_zap_no_thick", tmp_path)


def test_a_renamed_strap_fails(tmp_path):
    with pytest.raises(RuntimeError):
        simulate("dio_zap_no_strap", tmp_path)


def test_a_short_on_a_missing_well_port_fails(tmp_path):
    with pytest.raises(RuntimeError):
        simulate("dio_zap_no_well", tmp_path, shorted=True)


def test_a_missing_core_trace_fails(tmp_path):
    with pytest.raises(dio_zap.RunError):
        simulate("dio_zap_no_core", tmp_path)


# the listing

LISTING = """\t* stub

   3273 : m.xdut.xdriver.xp1.msky130_fd_pr__pfet_g5v0d10v5 pad xdut.xdriver.pgate xdut.vdd_stage xdut.nwell_base xdut.xdriver.xp1:phv_model l= 5.0e-01
   3273 : m.xdut.xdriver.xn1.msky130_fd_pr__nfet_g5v0d10v5 pad xdut.xdriver.ngate xdut.vss_stage 0 xdut.xdriver.xn1:nhv_model l= 5.0e-01
   2920 : m.xdut.xdriver.x3.msky130_fd_pr__pfet_01v8 xdut.xdriver.pgate a vdd vdd xdut.xdriver.x3:pshort_model l= 1.5e-01
   8304 : r.xdut.rstrap_driver_vdd vdd xdut.vdd_stage 0.61
   8305 : r.xdut.rstrap_driver_vss vss xdut.vss_stage 0.72
"""


def test_listing_gives_every_thick_oxide_device_and_its_terminals():
    devices = dio_zap.thick_oxide_devices(LISTING)
    assert devices == {
        "m.xdut.xdriver.xp1.msky130_fd_pr__pfet_g5v0d10v5":
            ("pad", "xdut.xdriver.pgate", "xdut.vdd_stage", "xdut.nwell_base"),
        "m.xdut.xdriver.xn1.msky130_fd_pr__nfet_g5v0d10v5":
            ("pad", "xdut.xdriver.ngate", "xdut.vss_stage", "0"),
    }


def test_text_that_is_no_listing_is_refused():
    with pytest.raises(dio_zap.RunError):
        dio_zap.thick_oxide_devices("xp1 pad pgate vdd_stage nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5\n")


def test_a_listing_without_a_thick_oxide_device_on_pad_is_refused():
    with pytest.raises(dio_zap.RunError):
        dio_zap.thick_oxide_devices(LISTING.replace(" pad ", " xdut.drain "))


def test_drains_behind_their_contact_lump_count_as_on_pad():
    devices = dio_zap.thick_oxide_devices(LISTING.replace(" pad ", " xdut.driver_pad "))
    assert any("xdut.driver_pad" in nodes for nodes in devices.values())


def test_a_garbled_transistor_line_is_refused():
    with pytest.raises(dio_zap.RunError):
        dio_zap.thick_oxide_devices(LISTING.replace("pad xdut.xdriver.pgate xdut.vdd_stage xdut.nwell_base "
                                                    "xdut.xdriver.xp1:phv_model l= 5.0e-01", "pad"))


@pytest.mark.parametrize("strap", [
    "8304 : r.xdut.rstrap_driver_vdd vdd xdut.vdd_stage 0.61 tc1=3e-3",
    "8304 : r.xdut.rstrap_driver_vdd vdd xdut.vdd_stage sky130_fd_pr__res_generic_m1 w=4 l=20",
])
def test_a_strap_that_is_not_a_plain_resistance_is_refused(strap):
    with pytest.raises(dio_zap.RunError):
        dio_zap.saves(LISTING.replace("8304 : r.xdut.rstrap_driver_vdd vdd xdut.vdd_stage 0.61", strap))


def test_saves_name_every_terminal_but_ground():
    script = dio_zap.saves(LISTING)
    assert "set terminals = ( v(pad) v(xdut.nwell_base) v(xdut.vdd_stage) v(xdut.vss_stage) " \
           "v(xdut.xdriver.ngate) v(xdut.xdriver.pgate) )" in script
    assert "v(0)" not in script


# the largest terminal span

def trace(rows):
    return "\n".join([" time v(pad) v(g1) v(g2)"] + [" ".join(f"{value:.6e}" for value in row) for row in rows])


DEVICES = {"m.xdut.x1.mthick_g5v0d10v5": ("pad", "g1", "s", "s"),
           "m.xdut.x2.mthick_g5v0d10v5": ("pad", "g2", "0", "0")}


@pytest.mark.parametrize("g1,g2,device,span", [
    (-3.0, -1.0, "m.xdut.x1.mthick_g5v0d10v5", 9.0),
    (-1.0, -3.0, "m.xdut.x2.mthick_g5v0d10v5", 9.0),
])
def test_largest_span_in_either_order(g1, g2, device, span):
    nodes = dio_zap.traces(trace([(0, 0, 0, 0), (50e-9, 6.0, g1, g2), (150e-9, 0.5, 0, 0)]))
    nodes["s"] = [0.0, 0.5, 0.0]
    found, element, pair = dio_zap.terminal_maximum(DEVICES, nodes)
    assert close(found, span)
    assert element == device
    assert pair == "dg"


def test_span_is_a_magnitude_against_ground():
    nodes = dio_zap.traces(trace([(0, 0, 0, 0), (50e-9, -7.5, -1, 0), (150e-9, 0, 0, 0)]))
    nodes["s"] = [0.0, 0.0, 0.0]
    found, element, pair = dio_zap.terminal_maximum({"m.xdut.x2.mthick_g5v0d10v5": ("pad", "g2", "0", "0")}, nodes)
    assert close(found, 7.5)


def test_a_terminal_without_a_trace_fails():
    nodes = dio_zap.traces(trace([(0, 0, 0, 0), (150e-9, 1, 1, 1)]))
    with pytest.raises(dio_zap.RunError):
        dio_zap.terminal_maximum(DEVICES, nodes)


@pytest.mark.parametrize("text", [
    "",
    " v(pad) v(g1)\n 0 1\n 1.5e-7 2\n",
    " time pad g1\n 0 1 2\n 1.5e-7 2 3\n",
    " time v(pad) v(g1)\n 0 1 2\n 1.5e-7 2\n",
    " time v(pad) v(g1)\n 0 1 2\n 1.5e-7 2 nan(ind)\n",
    " time v(pad) v(g1)\n 0 1 2\n 1.5e-7 2 nan\n",
    " time v(pad) v(g1)\n 0 1 2\n 1.0e-7 2 3\n",
])
def test_a_missing_garbled_or_short_trace_fails(text):
    with pytest.raises(dio_zap.RunError):
        dio_zap.traces(text)


# worst over states and modes

@pytest.mark.parametrize("worse", [("ps", "pmos"), ("ns", "nmos")])
def test_worst_over_modes_and_states_in_either_order(worse):
    results = {mode: {name: state() for name in dio_zap.STATES} for mode in ("ps", "ns")}
    results[worse[0]][worse[1]] = state(supply=3.5, core_max=4.0, core_min=-1.2, share=60.0, span=9.0)
    other = ("ns", "off") if worse[0] == "ps" else ("ps", "off")
    results[other[0]][other[1]] = state(current=1.40, supply=2.5, core_max=3.5, core_min=-0.9, share=40.0, span=7.0)
    current, figures = dio_zap.worst(results)
    assert current == 1.40
    assert figures == {"supply_peak_v": 3.5, "core_peak_v": 4.0, "core_min_v": -1.2,
                       "driver_share_pct": 60.0, "thick_oxide_v": 9.0}


@pytest.mark.parametrize("short", ["off", "nmos"])
def test_one_short_state_withholds_the_figures(short):
    results = {"ps": {name: state() for name in dio_zap.STATES}}
    results["ps"][short] = state(current=1.32)
    current, figures = dio_zap.worst(results)
    assert current == 1.32
    assert figures is None


def test_a_missing_state_fails():
    with pytest.raises(dio_zap.RunError):
        dio_zap.worst({"ps": {"off": state(), "pmos": state()}})


def test_a_state_that_printed_no_share_fails():
    log = "\n".join(f"{name}_ps_{each} = 1.5" for name in dio_zap.PER_STATE for each in dio_zap.STATES)
    with pytest.raises(dio_zap.RunError):
        dio_zap.figures(log.replace("driver_share_pct_ps_nmos = 1.5", "driver_share_pct_ps_nmos = "), "ps")


def test_a_figure_of_another_mode_does_not_count():
    log = "\n".join(f"{name}_ns_{each} = 1.5" for name in dio_zap.PER_STATE for each in dio_zap.STATES)
    with pytest.raises(dio_zap.RunError):
        dio_zap.figures(log, "ps")


# stress wiring and states

@pytest.mark.parametrize("mode,stressed,sign,grounded,floating", [
    ("ps", "pad", "", "vss", "vdd"),
    ("nd", "pad", "-", "vdd", "vss"),
    ("dsn", "vdd", "-", "vss", "pad"),
])
def test_deck_wires_the_mode(mode, stressed, sign, grounded, floating):
    deck = dio_zap.deck(mode, ["header.spice", "cells.spice"])
    assert f"rtlp source {stressed} 50" in deck
    assert f"110n {sign}76.5 120n 0)" in deck
    assert f"vtie {grounded} 0 0" in deck
    assert f"rfloat_{floating} {floating} 0 1g" in deck
    assert "vshort" not in deck
    assert "@" not in deck.replace("@r.xdut", "")


def test_each_state_ties_its_own_inputs_high():
    deck = dio_zap.deck("ps", ["header.spice"])
    pmos = deck.split("* pmos\n")[1].split("* nmos\n")[0]
    nmos = deck.split("* nmos\n")[1]
    for pin in ("a", "oe", "ds"):
        assert f"alter rhigh_{pin} = 1\n" in pmos
    assert "alter rhigh_a = 1e+12\n" in nmos and "alter rhigh_oe = 1\n" in nmos and "alter rhigh_ds = 1\n" in nmos
    for pin in ("ie", "pu", "pd"):
        assert f"alter rlow_{pin} = 1\n" in pmos and f"alter rlow_{pin} = 1\n" in nmos
    assert deck.count("\ntran ") == 3


def test_shorted_view_joins_every_well_port_to_its_rail():
    deck = dio_zap.deck("ps", ["header.spice"], shorted=True)
    assert "vshort_nwell_boost xdut.nwell_boost xdut.vdd_stage 0" in deck
    assert "vshort_pwell_base xdut.pwell_base xdut.vss_stage 0" in deck
