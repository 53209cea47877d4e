"""Runs the transistor records of records/records.toml and writes their tables."""

import argparse
import csv
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import fast
import hbm
import search

ROOT = Path(__file__).resolve().parent.parent

LEAK_TEMPS = (-20, 0, 27, 50, 85)
PAD_STEPS = 7
WAVE_STEP_NS = 0.5
NOISE_POINTS = 41
THERMAL_TOLERANCE = 0.02

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
FIGURE = re.compile(r"^(\w+) = (.*)$")
SCHEMATIC = re.compile(r"^Not a sign-off\. Schematic of ([\w, ]+);", re.M)
ALL_DRAWN = re.compile(r"^Not a sign-off\. Configured netlists;", re.M)


@dataclass
class Record:
    bench: str
    corners: tuple
    log: str = "run.log"
    table: str = ""
    temps: tuple = ()


# the lock's corners, as signoff/corners.py copies them
EVERY_CORNER = tuple(corner["name"]
                     for corner in tomllib.loads((ROOT / "signoff" / "corners.toml").read_text())["corner"])

RECORDS = (
    Record("tlp", ("tt", "ss_hot", "ff_hot"), log="command.log"),
    Record("hbm", EVERY_CORNER, log="command.log"),
    Record("fast", EVERY_CORNER, log="command.log"),
    Record("zap_ps_wave", ("tt", "ss_hot"), table="wave.txt"),
    Record("hbm_ps_wave", ("tt", "ss_cold"), table="wave.txt"),
    Record("powered_wave", ("tt", "ff_cold"), table="wave.txt"),
    Record("leak_temp", ("tt", "ff_hot"), temps=LEAK_TEMPS),
    Record("pad_cap", ("tt", "ss_hot")),
    Record("noise", ("tt", "ss_hot"), table="noise.txt"),
)

COLUMNS = {
    "tlp_iv": ("corner", "source_v", "current_a", "pad_v", "supply_v", "supply_peak_v", "core_v"),
    "tlp_max": ("corner", "max_current_a", "source_v", "supply_peak_v"),
    "hbm_levels": ("corner", "level_v", "peak_a", "supply_peak_v", "gate_peak_v", "within"),
    "hbm_max": ("corner", "max_level_v", "peak_a", "supply_peak_v", "gate_peak_v"),
    "fast_levels": ("corner", "source_v", "current_a", "supply_peak_ps_v", "supply_peak_ds_v", "within"),
    "fast_max": ("corner", "max_current_a", "source_v", "supply_peak_ps_v", "supply_peak_ds_v"),
    "zap_ps_wave": ("corner", "time_ns", "pad_v", "supply_v", "core_v", "gate_v"),
    "hbm_ps_wave": ("corner", "time_ns", "current_a", "pad_v", "supply_v", "core_v", "gate_v"),
    "powered_wave": ("corner", "time_ns", "pad_v", "supply_v", "core_v", "gate_v", "trig_v"),
    "leak_temp": ("corner", "temp_c", "supply_na", "pad_na", "pad_signed_na"),
    "pad_cap": ("corner", "pad_v", "added_pf"),
    "noise": ("corner", "freq_hz", "core_nv_rthz"),
}


# run output

def number(text, what):
    if not NUMBER.match(text.strip()):
        raise ValueError(f"{what} is not a number: {text!r}")
    return float(text)


def figures_of(log):
    """Every 'name = value' line of a run's log, the last one of each name, as text."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2).strip()
    return found


def schematic_cells(output):
    """The cells that signoff sim simulated from their schematics; none when every cell is drawn."""
    if ALL_DRAWN.search(output):
        return set()
    match = SCHEMATIC.search(output)
    if not match:
        raise ValueError("signoff sim did not say which cells were schematics")
    return {name.strip() for name in match.group(1).split(",")}


def table(text, names, rows):
    """Columns of a wrdata file with a header line, checked for its names and length."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != list(names):
        raise ValueError(f"table header is {lines[0] if lines else 'missing'}, not {list(names)}")
    body = lines[1:]
    if len(body) != rows:
        raise ValueError(f"table has {len(body)} rows, not {rows}")
    values = []
    for row in body:
        if len(row) != len(names):
            raise ValueError(f"table row {row} has {len(row)} columns, not {len(names)}")
        values.append([number(value, "table entry") for value in row])
    return values


def figure(figures, name):
    if name not in figures:
        raise ValueError(f"the run printed no {name}")
    return number(figures[name], name)


# tables, one corner at a time

def tlp_rows(corner, figures):
    count = 0
    while f"source_v_{count + 1}" in figures:
        count += 1
    if count < 2:
        raise ValueError(f"tlp printed {count} I-V points")
    names = COLUMNS["tlp_iv"][1:]
    iv = [[corner, *(figure(figures, f"{name}_{number}") for name in names)] for number in range(1, count + 1)]
    best = [corner, *(figure(figures, f"max_{name}") for name in ("current_a", "source_v", "supply_peak_v"))]
    return {"tlp_iv": iv, "tlp_max": [best]}


# searched limits: each point with whether it kept within the limits, and the best one
SEARCHES = {
    # bench: (points table, best table, level, the search's module, whose within() tests the limits)
    "hbm": ("hbm_levels", "hbm_max", "level_v", hbm),
    "fast": ("fast_levels", "fast_max", "source_v", fast),
}


def search_rows(bench, corner, figures):
    points_table, best_table, level, module = SEARCHES[bench]
    names = COLUMNS[points_table][1:-1]
    count = 0
    while f"{level}_{count + 1}" in figures:
        count += 1
    if count < 2:
        raise ValueError(f"{bench} printed {count} points")
    points = []
    for number in range(1, count + 1):
        point = {name: figure(figures, f"{name}_{number}") for name in (level, *module.NAMES)}
        row = [point[name] for name in names]
        kept = module.within(point)
        points.append([corner, *row, "yes" if kept else "no"])
    if points[-1][-1] != "no" or any(row[-1] != "yes" for row in points[:-1]):
        raise ValueError(f"{bench} points do not end at the first one past the limits")
    best = [corner, *(figure(figures, name if name.startswith("max_") else f"max_{name}")
                      for name in COLUMNS[best_table][1:])]
    return {points_table: points, best_table: [best]}


# waveform tables: the bench whose circuit they take, and their rows at WAVE_STEP_NS
WAVES = {
    "zap_ps_wave": ("zap_ps", 301),
    "hbm_ps_wave": ("hbm_ps", 801),
    "powered_wave": ("powered", 341),
}


def wave_rows(name, corner, figures, text):
    values = table(text, ("time", *COLUMNS[name][1:]), WAVES[name][1])
    for index, row in enumerate(values):
        if abs(row[1] - index * WAVE_STEP_NS) > 1e-6:
            raise ValueError(f"wave row {index} is at {row[1]} ns, not {index * WAVE_STEP_NS} ns")
    return {name: [[corner, *row[1:]] for row in values]}


def leak_rows(corner, found):
    """Rows from {temp: figures}, one a temperature."""
    rows = []
    for temp in LEAK_TEMPS:
        if temp not in found:
            raise ValueError(f"leak_temp has no run at {temp} C")
        rows.append([corner, temp, *(figure(found[temp], name) for name in COLUMNS["leak_temp"][2:])])
    return {"leak_temp": rows}


def pad_cap_rows(corner, figures):
    return {"pad_cap": [[corner, figure(figures, f"pad_v_{step}"), figure(figures, f"added_pf_{step}")]
                        for step in range(PAD_STEPS)]}


def noise_rows(corner, figures, text):
    values = table(text, ("frequency", "core_nv_rthz"), NOISE_POINTS)
    low, thermal = figure(figures, "low_nv_rthz"), figure(figures, "thermal_nv_rthz")
    if abs(values[0][1] - low) > 1e-3 * low:
        raise ValueError(f"the table's first density {values[0][1]} differs from low_nv_rthz = {low}")
    if not abs(low / thermal - 1) <= THERMAL_TOLERANCE:
        raise ValueError(f"density at {values[0][0]:g} Hz is {low:.4g} nV/rtHz, "
                         f"not sqrt(4kTR) = {thermal:.4g} nV/rtHz")
    return {"noise": [[corner, *row] for row in values]}


def rows_of(bench, corner, found, text):
    """The table rows of one bench at one corner, and the figures that the summary takes from it."""
    if bench == "leak_temp":
        rows, figures = leak_rows(corner, found), found[max(LEAK_TEMPS)]
    elif bench == "tlp":
        rows, figures = tlp_rows(corner, found), found
    elif bench in SEARCHES:
        rows, figures = search_rows(bench, corner, found), found
    elif bench in WAVES:
        rows, figures = wave_rows(bench, corner, found, text), found
    elif bench == "pad_cap":
        rows, figures = pad_cap_rows(corner, found), found
    elif bench == "noise":
        rows, figures = noise_rows(corner, found, text), found
    else:
        raise ValueError(f"no table for bench {bench}")
    return rows, {source: figure(figures, source) for _, name, source, _ in SUMMARY if name == bench}


# summary

SUMMARY = (
    # figure, bench, name in that bench's figures, unit
    ("tlp_max_current", "tlp", "max_current_a", "A"),
    ("hbm_max_level", "hbm", "max_level_v", "V"),
    ("hbm_max_peak_current", "hbm", "max_peak_a", "A"),
    ("fast_max_current", "fast", "max_current_a", "A"),
    ("rated_pulse_current", "zap_ps_wave", "current_a", "A"),
    ("rated_pulse_supply_peak", "zap_ps_wave", "supply_peak_v", "V"),
    ("supply_leakage_85c", "leak_temp", "supply_na", "nA"),
    ("pad_leakage_85c", "leak_temp", "pad_na", "nA"),
    ("added_capacitance_half_supply", "pad_cap", f"added_pf_{PAD_STEPS // 2}", "pF"),
    ("core_noise_1khz", "noise", "khz_nv_rthz", "nV/rtHz"),
)


def summary(figures, provenance):
    """The summary's lines: a comment, the header and one line a figure and corner; a failed run says so."""
    lines = [f"# {provenance}", "figure,corner,value,unit"]
    for name, bench, source, unit in SUMMARY:
        record = next(record for record in RECORDS if record.bench == bench)
        for corner in record.corners:
            found = figures.get((bench, corner), {})
            value = f"{found[source]:.5g}" if source in found else "run failed"
            lines.append(f"{name},{corner},{value},{unit}")
    return "\n".join(lines) + "\n"


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([value if isinstance(value, str) else f"{value:.6g}" for value in row])


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if changed.strip() else "")


# waveform decks: a bench's circuit with the table's control block

def wave_deck(bench, control, name="zap_ps"):
    """The bench deck of name with its one control block replaced by the table's, retitled."""
    title, rest = search.with_control(bench, control).split("\n", 1)
    if not title.startswith(f"* {name}:"):
        raise ValueError(f"the bench's title {title!r} does not name {name}")
    return f"{title.replace(name, f'{name}_wave', 1)}\n{rest}"


def write_wave_decks():
    for name, (bench, _) in WAVES.items():
        deck = ROOT / "build" / "records" / f"{name}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(wave_deck((ROOT / "benches" / f"{bench}.sp").read_text(),
                                  (ROOT / "records" / f"{name}.control").read_text(), bench))


# runs

def entries_of(path, key, root=ROOT):
    """Every entry under key ([[cell]], [[corner]]) of a configuration and of the files it includes."""
    settings = tomllib.loads((root / path).read_text())
    included = settings.get("include", [])
    found = list(settings.get(key, []))
    for name in [included] if isinstance(included, str) else included:
        found += entries_of(name, key, root)
    return found


def cells_of(path, root=ROOT):
    return entries_of(path, "cell", root)


class Runner:
    def __init__(self, config, out):
        self.config = config
        self.out = out
        self.lock = threading.Lock()
        self.rows = {name: [] for name in COLUMNS}
        self.figures = {}
        self.failures = []
        self.corners = [corner["name"] for corner in entries_of(config, "corner")]
        cells = cells_of(config)
        if not cells:
            raise ValueError(f"{config} lists no cell")
        self.schematic = {cell["name"] for cell in cells if "layout" not in cell}

    def log(self, line):
        with self.lock:
            print(line, flush=True)
            with open(self.out / "records.log", "a") as stream:
                stream.write(line + "\n")

    def run(self, record):
        for corner in record.corners:
            self.run_corner(record, corner)

    def run_corner(self, record, corner):
        folder = ROOT / "build" / "signoff" / f"records.sim.{record.bench}"
        sweep = ["--at", "temp=" + ",".join(str(temp) for temp in record.temps)] if record.temps else []
        argv = ["signoff", "sim", "-j", "1", "--out", str(folder.relative_to(ROOT)), self.config,
                record.bench, "--corner", corner, *sweep]
        log = self.out / "logs" / f"{record.bench}.{corner}.log"
        start = time.monotonic()
        done = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
        seconds = time.monotonic() - start
        output = done.stdout + done.stderr
        log.write_text(f"$ {' '.join(argv)}\n{output}")
        try:
            if done.returncode != 0:
                raise ValueError(f"signoff sim exited {done.returncode}")
            drawn = schematic_cells(output) - self.schematic
            if drawn:
                raise ValueError(f"simulated from the schematic: {', '.join(sorted(drawn))}")

            # Each run's own log holds its figures, because signoff sim shortens a long line.
            runs = {temp: f"{corner}_temp_{float(temp)}" for temp in record.temps} or {None: corner}
            found = {}
            for key, name in runs.items():
                text = (folder / "spec" / record.bench / name / record.log).read_text()
                (self.out / "logs" / f"{record.bench}.{name}.{record.log}").write_text(text)
                found[key] = figures_of(text)
            found = found if record.temps else found[None]
            text = (folder / "spec" / record.bench / corner / record.table).read_text() if record.table else ""
            rows, figures = rows_of(record.bench, corner, found, text)
        except (OSError, ValueError) as error:
            shown = log.relative_to(ROOT) if log.is_relative_to(ROOT) else log
            self.log(f"{record.bench} {corner}: run failed after {seconds:.0f} s: {error}; see {shown}")
            with self.lock:
                self.failures.append((record.bench, corner))
            return

        with self.lock:
            for name, new in rows.items():
                self.rows[name].extend(new)
            self.figures[(record.bench, corner)] = figures
        self.log(f"{record.bench} {corner}: done in {seconds:.0f} s")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="records/records.toml")
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--summary", default="records/summary.csv")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    out = ROOT / args.out
    shutil.rmtree(out / "logs", ignore_errors=True)
    (out / "logs").mkdir(parents=True)
    (out / "records.log").write_text("")
    write_wave_decks()
    runner = Runner(args.config, out)

    # Corners of one bench run in turn, because each run empties the bench's folder.
    start = time.monotonic()
    with ThreadPoolExecutor(args.jobs) as pool:
        for future in [pool.submit(runner.run, record) for record in RECORDS]:
            future.result()
    runner.log(f"all runs: {time.monotonic() - start:.0f} s, {len(runner.failures)} failed")

    # tables in the order of the corners
    for name, columns in COLUMNS.items():
        rows = sorted(runner.rows[name], key=lambda row: runner.corners.index(row[0]))
        write_csv(out / f"{name}.csv", columns, rows)
    benches = " ".join(record.bench for record in RECORDS)
    provenance = (f"Generated by make records from signoff sim {args.config} ({benches}), "
                  f"drawn blocks extracted, at {commit()}")
    (ROOT / args.summary).write_text(summary(runner.figures, provenance))

    if runner.failures:
        failed = ", ".join(f"{bench} {corner}" for bench, corner in runner.failures)
        sys.exit(f"records: failed runs: {failed}")


if __name__ == "__main__":
    main()
