import math
import re
import subprocess

import pytest

import fast
import hbm
import run
import search
import tlp

RECORDS = tlp.ROOT / "records"
BOLTZMANN = 1.380649e-23


def close(value, expected, tolerance=0.01):
    return abs(value - expected) <= tolerance * abs(expected)


def ngspice(deck, folder):
    """Figures echoed as 'name = number' by one ngspice run."""
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found, output


def controls(name, folder=RECORDS):
    """The control blocks of a record deck, for a stand-in circuit."""
    text = (folder / name).read_text()
    return "".join(re.findall(r"^\.control\n.*?^\.endc\n", text, flags=re.M | re.S))


# TLP point on a stand-in cell: 5 ohm to ground, supply 0.4 of the pad with a
# 1 V spike at 10 ns, input gate 0.6 of the pad
STAND_IN = """
rcell pad 0 5
vspike spike 0 pwl(0 0 9n 0 10n 1 11n 0)
bsupply vdd 0 v=0.4*v(pad)+v(spike)
bcore core 0 v=0.6*v(pad)
"""


def test_tlp_point_on_a_stand_in(tmp_path, monkeypatch):
    stand_in = tmp_path / "stand_in.inc"
    stand_in.write_text(STAND_IN)
    empty = tmp_path / "empty.inc"
    empty.write_text("")
    monkeypatch.setattr(tlp, "PAD_UNDER_TEST", stand_in)
    found, log = ngspice(tlp.deck(76.5, str(empty), str(empty)), tmp_path)
    figures = tlp.figures(log)
    pad = 76.5 * 5 / 55
    assert close(figures["current_a"], 76.5 / 55), log
    assert close(figures["pad_v"], pad)
    assert close(figures["supply_v"], 0.4 * pad)
    assert close(figures["supply_peak_v"], 0.4 * pad + 1)
    assert close(figures["core_v"], 0.6 * pad)


def test_tlp_deck_sets_the_source():
    deck = tlp.deck(123.4, "header.spice", "cells.spice")
    assert "pwl(0 0 10n 123.4 110n 123.4 120n 0)" in deck
    assert ".include header.spice" in deck
    assert "@" not in deck
    assert "$ROOT" not in deck


POINT = "current_a = 1.4\npad_v = 5.1\nsupply_v = 2.0\nsupply_peak_v = 2.1\ncore_v = 2.9\n"


def test_tlp_figures():
    assert tlp.figures("noise\n" + POINT) == {"current_a": 1.4, "pad_v": 5.1, "supply_v": 2.0,
                                              "supply_peak_v": 2.1, "core_v": 2.9}


@pytest.mark.parametrize("log", [
    POINT.replace("core_v = 2.9\n", ""),
    POINT.replace("supply_peak_v = 2.1", "supply_peak_v = nan"),
    POINT.replace("supply_peak_v = 2.1", "supply_peak_v = "),
    POINT.replace("current_a = 1.4", "current_a = -1.4"),
    "doAnalyses: TRAN:  Timestep too small\n",
])
def test_tlp_bad_run_fails(log):
    with pytest.raises(ValueError):
        tlp.figures(log)


# search on a stand-in: 50 ohm source into 1 ohm, supply 1 V + 0.5 ohm
# times the current, so 4.0 V at 6 A and 306 V

def stand_in(source_v, offset=1.0, slope=0.5):
    current = source_v / 51
    return {"source_v": source_v, "current_a": current, "supply_peak_v": offset + slope * current}


def test_sweep_stops_past_the_limit():
    points = tlp.sweep(stand_in)
    assert [point["supply_peak_v"] > 4.0 for point in points] == [False] * (len(points) - 1) + [True]
    assert len(points) == 12
    assert close(points[-1]["source_v"], 5 * 1.5 ** 11)


def test_sweep_that_never_reaches_the_limit_fails():
    with pytest.raises(ValueError):
        tlp.sweep(stand_in, count=5)


@pytest.mark.parametrize("offset,slope,expected", [(1.0, 0.5, 6.0), (3.0, 0.1, 10.0)])
def test_bisection_finds_the_limit_in_either_order(offset, slope, expected):
    def simulate(source_v):
        return stand_in(source_v, offset, slope)

    low, high = simulate(5 * 1.5 ** 10), simulate(1000)
    forward = tlp.bisect(simulate, low, high)
    backward = tlp.bisect(simulate, high, low)
    assert forward == backward
    assert forward["supply_peak_v"] <= 4.0
    assert expected * 0.99 <= forward["current_a"] <= expected


@pytest.mark.parametrize("first,second", [(100, 200), (400, 800)])
def test_bisection_without_a_bracket_fails(first, second):
    with pytest.raises(ValueError):
        tlp.bisect(stand_in, stand_in(first), stand_in(second))


def test_bisection_that_runs_out_of_halvings_fails():
    with pytest.raises(ValueError):
        tlp.bisect(stand_in, stand_in(100), stand_in(1000), count=2)


# deck measurements on stand-ins

def test_wave_table_on_a_stand_in(tmp_path):
    deck = f"""* zap_ps_wave on a stand-in
.subckt detector reference
bgate gate reference v=0.1*time*1e9
rgate gate reference 1k
.ends
.subckt pad_stand_in reference
xclamp reference detector
.ends
xdut 0 pad_stand_in
{STAND_IN}
vtlp source 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp source pad 50
{controls("zap_ps_wave.control")}.end
"""
    found, log = ngspice(deck, tmp_path)
    assert close(found["current_a"], 76.5 / 55), log
    values = run.table((tmp_path / "wave.txt").read_text(),
                       ("time", "time_ns", "pad_v", "supply_v", "core_v", "gate_v"), run.WAVES["zap_ps_wave"][1])
    assert close(values[120][1], 60)
    assert close(values[120][2], 76.5 * 5 / 55)
    assert close(values[40][5], 2.0)
    assert close(values[-1][1], 150)


@pytest.mark.parametrize("source,sign", [("isink pad 0 0.5n", 1), ("isink 0 pad 0.5n", -1)])
def test_leak_signs_on_a_stand_in(tmp_path, source, sign):
    deck = f"""* leak_temp on a stand-in: 100 nA from the supply
vsupply vdd 0 pwl(0 0 1u 1.8)
rload vdd 0 18meg
vpad source 0 pwl(0 0 1u 0.9)
rpad source pad 10k
{source}
{controls("leak_temp.sp")}.end
"""
    found, log = ngspice(deck, tmp_path)
    assert close(found["supply_na"], 100), log
    assert close(found["pad_na"], 0.5)
    assert close(found["pad_signed_na"], sign * 0.5)


def test_pad_cap_sweep_on_a_stand_in(tmp_path):
    deck = f"""* pad_cap on a stand-in: a junction of 1 pF at zero bias, reverse biased to the supply
vsupply vdd 0 1.8
vpad pad 0 dc 0.9 ac 1
djunction pad vdd junction
.model junction d is=1e-30 cjo=1p vj=1 m=0.5
cinput pad 0 0.5p
vbare bare 0 dc 0.9 ac 1
cbare bare 0 0.5p
{controls("pad_cap.sp", tlp.ROOT / "benches")}.end
"""
    found, log = ngspice(deck, tmp_path)
    for step in range(run.PAD_STEPS):
        level = 1.8 * step / 6
        assert close(found[f"pad_v_{step}"], level, 1e-6) or level == found[f"pad_v_{step}"] == 0, log
        assert close(found[f"added_pf_{step}"], 1 / math.sqrt(1 + 1.8 - level))


@pytest.mark.parametrize("ohms,celsius", [(1e3, 27), (4e3, 85)])
def test_noise_on_a_stand_in(tmp_path, ohms, celsius):
    deck = f"""* noise on a stand-in: a resistor and the gate capacitance
.temp {celsius}
vpad pad 0 dc 0.9 ac 1
rseries pad core {ohms}
cgate core 0 1p
icore 0 core dc 0 ac 0
bcelsius celsius 0 v=temper
{controls("noise.sp")}.end
"""
    found, log = ngspice(deck, tmp_path)
    expected = math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * ohms) * 1e9
    assert close(found["core_ohm"], ohms), log
    assert close(found["thermal_nv_rthz"], expected)
    assert close(found["low_nv_rthz"], expected)
    assert found["khz_hz"] == 1000
    text = {name: str(value) for name, value in found.items()}
    rows = run.noise_rows("tt", text, (tmp_path / "noise.txt").read_text())["noise"]
    assert len(rows) == 41
    assert close(rows[-1][1], 1e8)


# run logs and signoff sim output

LOG = """Warning: xdut.xguard.xdn:ndiode: IKR too small - model effect disabled!
supply              =  -2.928400e-08 from=  5.000000e-05 to=  6.000000e-05
supply_na = 29.284
pad_na = 0.17813
pad_signed_na = 0.17813
"""


def test_figures_of_a_run_log():
    found = run.figures_of(LOG)
    assert run.figure(found, "supply_na") == 29.284
    assert run.figure(found, "pad_signed_na") == 0.17813
    assert "supply" not in found


@pytest.mark.parametrize("log,name", [
    (LOG.replace("supply_na = 29.284", "supply_na = nan"), "supply_na"),
    (LOG.replace("pad_na = 0.17813", "pad_na = "), "pad_na"),
    (LOG.replace("pad_na = 0.17813\n", ""), "pad_na"),
])
def test_garbled_or_missing_figure_fails(log, name):
    with pytest.raises(ValueError):
        run.figure(run.figures_of(log), name)


OUTPUT = """leak_temp tt temp=85.0: supply=-2.9284e-08, supply_na=29.284, pad_na=0.17813
Not a sign-off. Schematic of primary_diodes, secondary_guard; runs in build/signoff/records.sim.leak_temp/spec
"""


def test_schematic_cells():
    assert run.schematic_cells(OUTPUT) == {"primary_diodes", "secondary_guard"}


def test_every_cell_drawn():
    assert run.schematic_cells("Not a sign-off. Configured netlists; runs in build/signoff/x/spec\n") == set()


def test_missing_schematic_line_fails():
    with pytest.raises(ValueError):
        run.schematic_cells("leak_temp tt: supply_na=1\n")


def test_leak_rows_in_temperature_order():
    found = {temp: run.figures_of(LOG.replace("29.284", str(temp + 100))) for temp in reversed(run.LEAK_TEMPS)}
    rows, figures = run.rows_of("leak_temp", "ff_hot", found, "")
    assert [row[1] for row in rows["leak_temp"]] == [-20, 0, 27, 50, 85]
    assert rows["leak_temp"][0] == ["ff_hot", -20, 80.0, 0.17813, 0.17813]
    assert figures == {"supply_na": 185.0, "pad_na": 0.17813}


def test_leak_needs_every_temperature():
    found = {temp: run.figures_of(LOG) for temp in run.LEAK_TEMPS if temp != 50}
    with pytest.raises(ValueError):
        run.leak_rows("tt", found)


def test_tlp_rows():
    figures = {"max_current_a": "4.1", "max_source_v": "210", "max_supply_peak_v": "3.98"}
    for number in (1, 2):
        figures |= {f"{name}_{number}": str(number) for name in run.COLUMNS["tlp_iv"][1:]}
    rows = run.tlp_rows("tt", figures)
    assert rows["tlp_iv"] == [["tt", 1, 1, 1, 1, 1, 1], ["tt", 2, 2, 2, 2, 2, 2]]
    assert rows["tlp_max"] == [["tt", 4.1, 210, 3.98]]
    del figures["core_v_2"]
    with pytest.raises(ValueError):
        run.tlp_rows("tt", figures)


# tables written by wrdata

def wave_text(step=0.5):
    lines = [" time time_ns pad_v supply_v core_v gate_v"]
    lines += [f" {index * step * 1e-9:e} {index * step:e} 1 2 3 4" for index in range(run.WAVES["zap_ps_wave"][1])]
    return "\n".join(lines) + "\n"


def test_wave_rows():
    rows = run.wave_rows("zap_ps_wave", "tt", {}, wave_text())["zap_ps_wave"]
    assert rows[2] == ["tt", 1.0, 1.0, 2.0, 3.0, 4.0]


@pytest.mark.parametrize("text", [
    wave_text(step=1.0),
    wave_text().replace("supply_v", "supply"),
    "\n".join(wave_text().splitlines()[:-1]),
    wave_text().replace(" 1 2 3 4\n", " 1 2 3 x\n", 1),
    "",
])
def test_bad_wave_table_fails(text):
    with pytest.raises(ValueError):
        run.wave_rows("zap_ps_wave", "tt", {}, text)


def noise_text(density):
    lines = [" frequency core_nv_rthz"]
    lines += [f" {10 ** (index / 5):e} {density:e}" for index in range(run.NOISE_POINTS)]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("density,thermal", [(8.14, 4.07), (4.07, 8.14)])
def test_noise_off_the_thermal_floor_fails(density, thermal):
    figures = {"low_nv_rthz": str(density), "thermal_nv_rthz": str(thermal)}
    with pytest.raises(ValueError):
        run.noise_rows("tt", figures, noise_text(density))


# a failed call

def record(bench):
    return next(record for record in run.RECORDS if record.bench == bench)


def test_failed_call_is_logged_and_counted(tmp_path, monkeypatch):
    def signoff(argv, **options):
        return subprocess.CompletedProcess(argv, 1, "noise tt: ngspice: Error: no such plot\n", "")

    monkeypatch.setattr(run.subprocess, "run", signoff)
    (tmp_path / "logs").mkdir()
    runner = run.Runner("records/records.toml", tmp_path)
    runner.run(record("noise"))
    assert runner.failures == [("noise", "tt"), ("noise", "ss_hot")]
    lines = (tmp_path / "records.log").read_text().splitlines()
    assert lines[0].startswith("noise tt: run failed after") and "signoff sim exited 1" in lines[0]
    assert "no such plot" in (tmp_path / "logs" / "noise.tt.log").read_text()
    lines = sum(len(record(bench).corners) for _, bench, _, _ in run.SUMMARY)
    assert run.summary(runner.figures, "x").count("run failed") == lines


def test_schematic_drawn_block_fails(tmp_path, monkeypatch):
    output = OUTPUT.replace("secondary_guard;", "secondary_guard, clamp_unit;")

    def signoff(argv, **options):
        return subprocess.CompletedProcess(argv, 0, output, "")

    monkeypatch.setattr(run.subprocess, "run", signoff)
    (tmp_path / "logs").mkdir()
    runner = run.Runner("records/records.toml", tmp_path)
    runner.run_corner(record("leak_temp"), "tt")
    assert runner.failures == [("leak_temp", "tt")]
    assert "clamp_unit" in (tmp_path / "records.log").read_text()


# summary

def test_summary_marks_a_failed_run():
    figures = {("tlp", "tt"): {"max_current_a": 4.123456}, ("pad_cap", "ss_hot"): {"added_pf_3": 1.0433}}
    lines = run.summary(figures, "Generated by make records").splitlines()
    assert lines[0] == "# Generated by make records"
    assert lines[1] == "figure,corner,value,unit"
    assert "tlp_max_current,tt,4.1235,A" in lines
    assert "tlp_max_current,ss_hot,run failed,A" in lines
    assert "added_capacitance_half_supply,ss_hot,1.0433,pF" in lines
    assert "core_noise_1khz,tt,run failed,nV/rtHz" in lines


# the waveform deck from the bench

def test_wave_deck_keeps_the_bench_circuit_and_takes_the_table_control():
    bench = "* zap_ps: a pulse\nvtlp source 0 1\n.control\ntran 1n 2n\n.endc\n.end\n"
    control = "* table\n.control\nwrdata wave.txt v(source)\n.endc\n"
    assert run.wave_deck(bench, control) == ("* zap_ps_wave: a pulse\nvtlp source 0 1\n"
                                             ".control\nwrdata wave.txt v(source)\n.endc\n.end\n")


@pytest.mark.parametrize("bench", ["* zap_ps\nvtlp source 0 1\n.end\n",
                                   "* zap_ps\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n"])
def test_wave_deck_needs_one_control_block(bench):
    with pytest.raises(ValueError):
        run.wave_deck(bench, "* table\n.control\nop\n.endc\n")


def test_wave_deck_of_the_project_is_the_bench_circuit():
    deck = run.wave_deck((tlp.ROOT / "benches" / "zap_ps.sp").read_text(),
                         (RECORDS / "zap_ps_wave.control").read_text())
    assert "vtlp source 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)" in deck
    assert "wrdata wave.txt" in deck and "supply_peak_v" in deck


def test_wave_deck_of_another_bench_is_retitled_by_its_name():
    bench = "* hbm_ps: a zap\nvtlp source 0 1\n.control\ntran 1n 2n\n.endc\n.end\n"
    control = "* table\n.control\nop\n.endc\n"
    assert run.wave_deck(bench, control, "hbm_ps").startswith("* hbm_ps_wave: a zap\n")
    with pytest.raises(ValueError):
        run.wave_deck(bench, control, "zap_ps")


# the cells of a configuration

def test_cells_come_from_the_included_files(tmp_path):
    (tmp_path / "cells.toml").write_text('[[cell]]\nname = "a"\nlayout = "a.gds"\n\n[[cell]]\nname = "b"\n')
    (tmp_path / "run.toml").write_text('include = "cells.toml"\nkind = "models"\n\n[[cell]]\nname = "c"\n')
    assert [cell["name"] for cell in run.cells_of("run.toml", tmp_path)] == ["c", "a", "b"]


def test_the_records_configuration_lists_every_leaf():
    names = {cell["name"] for cell in run.cells_of("records/records.toml")}
    assert names == {"primary_diodes", "secondary_guard", "rc_detector", "trigger_inverter", "clamp_unit"}


def test_a_missing_included_file_fails(tmp_path):
    (tmp_path / "run.toml").write_text('include = ["nothing.toml"]\n')
    with pytest.raises(FileNotFoundError):
        run.cells_of("run.toml", tmp_path)


# searches against two limits


def two_limits(level, supply_slope=1.0, gate_slope=1.5):
    # current of 1 A a kV, supply and gate rising from 1 V with it
    current = level / 1000
    return {"level_v": level, "peak_a": current, "supply_peak_v": 1.0 + supply_slope * current,
            "gate_peak_v": 1.0 + gate_slope * current}


def kept(point):
    return point["supply_peak_v"] <= 4.0 and point["gate_peak_v"] <= 4.5


@pytest.mark.parametrize("supply_slope,gate_slope,expected", [(1.0, 1.5, 2.333), (1.5, 1.0, 2.0)])
def test_search_stops_at_whichever_limit_comes_first(supply_slope, gate_slope, expected):
    def simulate(level):
        return two_limits(level, supply_slope, gate_slope)

    points = search.sweep(simulate, 1000, 1.5, kept, 14, "level_v")
    assert [kept(point) for point in points] == [True] * (len(points) - 1) + [False]
    best = search.bisect(simulate, points[-2], points[-1], kept, 12, 0.01, "level_v", "peak_a")
    assert expected * 0.99 <= best["peak_a"] <= expected


def test_search_past_the_limits_at_its_first_point_fails():
    with pytest.raises(ValueError):
        search.search(two_limits, 5000, 1.5, kept, ("peak_a",), 14, 12, 0.01, "level_v", "peak_a")


def test_level_deck_sets_every_source_and_takes_the_record_control():
    bench = ("* bench\nvtlp_a s 0 pwl(0 0 1n 76.5 2n 76.5)\nrtlp_a s p 76.5\nvtlp_b t 0 pwl(0 0 1n 176.5)\n"
             ".control\ntran 1n 2n\n.endc\n.end\n")
    deck = search.level_deck(bench, "* record\n.control\nop\n.endc\n", r"^vtlp_", "76.5", "90", 2)
    assert "pwl(0 0 1n 90 2n 90)" in deck and "rtlp_a s p 76.5" in deck and "pwl(0 0 1n 176.5)" in deck
    assert ".control\nop\n.endc\n" in deck and "tran" not in deck
    with pytest.raises(ValueError):
        search.level_deck(bench, "* record\n.control\nop\n.endc\n", r"^vtlp_", "76.5", "90", 4)


def test_fast_deck_of_the_project():
    deck = fast.deck(100.0, "header.spice", "cells.spice")
    assert deck.count("pwl(0 0 0.1n 100 1.3n 100 1.4n 0)") == 2
    assert ".include header.spice\n.include cells.spice\n" in deck
    assert "76.5" not in deck and "$ROOT" not in deck and "supply_peak_ds_v" in deck


@pytest.mark.parametrize("worse", ["ps", "ds"])
def test_fast_takes_the_worse_mode_in_either_order(worse):
    other = "ds" if worse == "ps" else "ps"
    log = (f"current_{worse}_a = 1.2\ncurrent_{other}_a = 1.5\n"
           f"supply_peak_{worse}_v = 3.9\nsupply_peak_{other}_v = 3.1\n")
    found = fast.figures(log)
    assert found["current_a"] == 1.2 and found["supply_peak_v"] == 3.9


@pytest.mark.parametrize("log", ["current_ps_a = 1.2\ncurrent_ds_a = 1.5\nsupply_peak_ps_v = 3.9\n",
                                 "current_ps_a = -1.2\ncurrent_ds_a = 1.5\nsupply_peak_ps_v = 3.9\n"
                                 "supply_peak_ds_v = 3.1\n"])
def test_fast_missing_or_reversed_figure_fails(log):
    with pytest.raises(ValueError):
        fast.figures(log)


def search_figures(points, best):
    found = {}
    for number, point in enumerate(points, 1):
        found |= {f"{name}_{number}": str(value) for name, value in point.items()}
    return found | {f"max_{name}": str(value) for name, value in best.items()}


def test_search_rows_mark_the_point_past_the_limits():
    points = [two_limits(level) for level in (1000, 1500, 2500)]
    rows = run.search_rows("hbm", "tt", search_figures(points, points[1]))
    assert [row[-1] for row in rows["hbm_levels"]] == ["yes", "yes", "no"]
    assert rows["hbm_levels"][2][1:5] == [2500, 2.5, 3.5, 4.75]
    assert rows["hbm_max"] == [["tt", 1500, 1.5, 2.5, 3.25]]


@pytest.mark.parametrize("levels", [(1000, 1500), (1000, 2500, 1500)])
def test_search_rows_that_do_not_end_past_the_limits_fail(levels):
    points = [two_limits(level) for level in levels]
    with pytest.raises(ValueError):
        run.search_rows("hbm", "tt", search_figures(points, points[0]))


def test_hbm_deck_of_the_project():
    deck = hbm.deck(3500.0, "header.spice", "cells.spice")
    assert "xtester zap 0 hbm_tester level=3500\n" in deck
    assert ".include header.spice\n.include cells.spice\n" in deck
    assert "level=2k" not in deck and "$ROOT" not in deck and "gate_peak_v" in deck


@pytest.mark.parametrize("limits,expected", [((3.9, 4.4), True), ((4.1, 4.4), False), ((3.9, 4.6), False)])
def test_hbm_keeps_both_limits(limits, expected):
    assert hbm.within({"supply_peak_v": limits[0], "gate_peak_v": limits[1]}) is expected
