import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_crossing_between_points():
    points = [(2.42, 3.68), (3.64, 4.60), (1.0, 2.6)]
    assert tables.crossing(points, 4.5) == pytest.approx(2.42 + 0.82 / 0.92 * 1.22)


def test_crossing_not_reached_and_reached_at_once():
    assert tables.crossing([(1.0, 2.0), (2.0, 3.0)], 4.5) is None
    with pytest.raises(tables.InputError):
        tables.crossing([(1.0, 4.6), (2.0, 5.0)], 4.5)


def test_ends_pick_the_corner_in_either_order():
    found = [(2.27, "ss_hot"), (1.91, "ff_cold")]
    assert tables.end(found, max, "V") == "2.27 V, ss_hot"
    assert tables.end(found[::-1], min, "V") == "1.91 V, ff_cold"
    assert tables.end([(0.178, "tt"), (0.178, "ss_hot")], max, "nA") == "0.178 nA, every corner"


def test_small_currents_shown_in_microamps():
    assert tables.show(0.000932, "mA") == "0.932 uA"
    assert tables.show(1227.3, "ns") == "1227 ns"


def test_values_samples_add_up(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nhold,ff_cold sample 1,1226,ns,x\n"
                 "hold,ff_cold sample 2,1220,ns,x\n")
    assert tables.read_values(path) == {("hold", "ff_cold"): [1226.0, 1220.0]}


@pytest.mark.parametrize("text", ["row,where,value\nhold,tt,fast\n", "row,where,value\n"])
def test_garbled_or_empty_values_fail(tmp_path, text):
    with pytest.raises(tables.InputError):
        tables.read_values(write(tmp_path / "values.csv", text))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(tables.InputError):
        tables.read_values(tmp_path / "absent.csv")
    with pytest.raises(tables.InputError):
        tables.read_figures(tmp_path / "absent.txt")


def test_model_figures_and_a_garbled_line(tmp_path):
    path = write(tmp_path / "figures.txt", "model tt: model_supply_v=2.0854, clamp_error_pct=0.056\n")
    assert tables.read_figures(path) == {"tt": {"model_supply_v": 2.0854, "clamp_error_pct": 0.056}}
    write(path, "model tt: model_supply_v=high\n")
    with pytest.raises(tables.InputError):
        tables.read_figures(path)
    write(path, "model ss_hot: run failed\n")
    with pytest.raises(tables.InputError):
        tables.read_figures(path)


def test_markers_must_be_there():
    with pytest.raises(tables.InputError):
        tables.fill("no markers\n", {"model": "table"})
    text = ".. generated model\nold\n.. end generated model\n"
    assert "new" in tables.fill(text, {"model": "new"}) and "old" not in tables.fill(text, {"model": "new"})


def test_fits_read_and_missing(tmp_path):
    log = write(tmp_path / "command.log", "clamp_units = 10\nfit clamp: K 4.5e-4 A/um, worst 3.3%\n")
    assert "K 4.5e-4 A/um, worst 3.3%" in tables.fits(log)
    with pytest.raises(tables.InputError):
        tables.fits(write(tmp_path / "empty.log", "clamp_units = 10\n"))
    with pytest.raises(tables.InputError):
        tables.fits(tmp_path / "absent.log")


def test_typical_twin_of_an_every_corner_row_is_named():
    limits = {"corner": [{"name": "tt"}, {"name": "ss_hot"}],
              "spec": [{"name": "function_typical", "about": "worst supply", "unit": "V", "max": 4.0,
                        "corners": ["tt"]},
                       {"name": "function", "about": "worst supply", "unit": "V", "max": 4.0}]}
    values = {("function_typical", "tt"): [2.1], ("function", "tt"): [2.1], ("function", "ss_hot"): [2.3]}
    text = tables.electrical(limits, values)
    assert "* - worst supply, typical corner\n" in text
    assert "* - worst supply\n" in text


# further stress modes

def test_worst_over_rows_and_corners_in_either_order():
    values = {("supply_pad_zap", "tt"): [2.05], ("function", "ss_hot"): [2.25], ("function", "ff_cold"): [1.98]}
    assert tables.worst(values, ("supply_pad_zap", "function"), max) == "2.25 V, ss_hot"
    assert tables.worst(values, ("function", "supply_pad_zap"), min) == "1.98 V, ff_cold"
    with pytest.raises(tables.InputError):
        tables.worst(values, ("supply_powered",), max)


SEARCH = ("corner,max_level_v,peak_a,supply_peak_v,gate_peak_v\n"
          "tt,4992,3.04,3.34,4.498\nss_cold,6400,3.9,3.999,4.2\n")
FAST = ("corner,max_current_a,source_v,supply_peak_ps_v,supply_peak_ds_v\n"
        "tt,1.95,105,3.99,3.97\nss_cold,2.1,110,3.90,3.995\n")


def test_clamping_names_the_limit_that_binds_in_either_case(tmp_path):
    hbm = tables.read_search(write(tmp_path / "hbm_max.csv", SEARCH), "max_level_v")
    fast = tables.read_search(write(tmp_path / "fast_max.csv", FAST), "max_current_a")
    text = tables.clamping(hbm, fast, ("tt", "ss_cold"))
    tt, cold = text.split("* - tt\n")[1].split("* - ss_cold\n")
    assert "4.99 kV" in tt and "input gate" in tt and "pad to ground" in tt
    assert "6.40 kV" in cold and "- supply\n" in cold and "supply to ground" in cold
    with pytest.raises(tables.InputError):
        tables.clamping(hbm, fast, ("tt", "ff_hot"))


@pytest.mark.parametrize("text", [SEARCH.replace("4992", "high"), "corner,peak_a\ntt,3.0\n"])
def test_garbled_search_table_fails(tmp_path, text):
    with pytest.raises(tables.InputError):
        tables.read_search(write(tmp_path / "hbm_max.csv", text), "max_level_v")
    with pytest.raises(tables.InputError):
        tables.read_search(tmp_path / "absent.csv", "max_level_v")


def test_plateaus_need_one_line_a_corner(tmp_path):
    (tmp_path / "tt").mkdir()
    write(tmp_path / "tt" / "run.log", "current_a = 1.44\nsupply_plateau_v = 1.4861\n")
    assert tables.plateaus(tmp_path, ("tt",)) == {"tt": 1.4861}
    write(tmp_path / "tt" / "run.log", "current_a = 1.44\n")
    with pytest.raises(tables.InputError):
        tables.plateaus(tmp_path, ("tt",))
    with pytest.raises(tables.InputError):
        tables.plateaus(tmp_path, ("ss_hot",))


def test_limit_with_both_bounds():
    assert tables.limit_text({"min": 1.2, "max": 1.48, "unit": "A"}) == "1.2 to 1.48 A"
    assert tables.limit_text({"max": 4.0, "unit": "V"}) == "at most 4 V"
    assert tables.limit_text({"min": -1.5, "unit": "V"}) == "at least -1.5 V"


def test_model_modes_puts_each_model_figure_beside_its_transistor_figure():
    figures = {"tt": {"model_hbm_peak_a": 1.3, "model_hbm_supply_v": 2.1,
                      "model_pin_to_pin_current_a": 1.36, "model_pin_to_pin_supply_v": 1.45}}
    text = tables.model_modes(figures, {("supply_hbm_pad", "tt"): [2.0]}, {"tt": 1.6}, ("tt",))
    cells = [line.strip("*- ") for line in text.split("* - tt\n")[1].splitlines()]
    # HBM: transistors 2.0 V, model 2.1 V, 5 % off; pin to pin: 1.6 V, 1.45 V, 9.4 % off
    assert cells[:8] == ["1.300 A", "2.000 V", "2.100 V", "5.0 %", "1.360 A", "1.600 V", "1.450 V", "9.4 %"]
    with pytest.raises(KeyError):
        tables.model_modes(figures, {}, {"tt": 1.6}, ("tt",))
