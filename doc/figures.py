"""Generates the datasheet's curve pictures in doc/, which no other script writes."""

import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from modes import RATED_A as RATED_CURRENT  # noqa: E402

LIMITS = ROOT / "signoff" / "ain_pad.limits.toml"
SIZE = (6.4, 4.2)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}

# corners of each curve, as the records and the model run them
CORNERS = ("tt", "ss_hot")
TLP_CORNERS = ("tt", "ss_hot", "ff_hot")
LEAK_CORNERS = ("tt", "ff_hot")
HBM_CORNERS = ("tt", "ss_cold")
POWERED_CORNERS = ("tt", "ff_cold")

# file, columns used, corners
RECORDS = {
    "tlp_iv": ("tlp_iv.csv", ("corner", "current_a", "pad_v", "supply_v", "core_v"), TLP_CORNERS),
    "tlp_max": ("tlp_max.csv", ("corner", "max_current_a", "supply_peak_v"), TLP_CORNERS),
    "zap_ps": ("zap_ps_wave.csv", ("corner", "time_ns", "supply_v", "core_v", "gate_v"), CORNERS),
    "hbm": ("hbm_ps_wave.csv", ("corner", "time_ns", "supply_v", "core_v", "gate_v"), HBM_CORNERS),
    "powered": ("powered_wave.csv", ("corner", "time_ns", "supply_v", "core_v", "gate_v", "trig_v"),
                POWERED_CORNERS),
    "leak": ("leak_temp.csv", ("corner", "temp_c", "supply_na", "pad_na"), LEAK_CORNERS),
    "pad_cap": ("pad_cap.csv", ("corner", "pad_v", "added_pf"), CORNERS),
    "noise": ("noise.csv", ("corner", "freq_hz", "core_nv_rthz"), CORNERS),
}
MODEL = {
    "tlp_iv": ("tlp_iv.csv", ("current_a", "supply_v", "pad_v"), TLP_CORNERS),
    "leak": ("leak_temp.csv", ("temp_c", "pad_na"), LEAK_CORNERS),
    "pad_cap": ("pad_cap.csv", ("pad_v", "added_pf"), CORNERS),
    "noise": ("noise.csv", ("freq_hz", "core_nv_rthz"), CORNERS),
}


class InputError(Exception):
    pass


def number(field, where):
    try:
        value = float(field)
    except ValueError:
        raise InputError(f"{where}: '{field}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{field}' is not a finite number")
    return value


def read_table(path, columns):
    """The named columns of a CSV file as lists, with corner as text and the rest as numbers."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise InputError(f"{path} is empty")

    header = [name.strip() for name in rows[0]]
    absent = [name for name in columns if name not in header]
    if absent:
        raise InputError(f"{path} has no column {', '.join(absent)} (header: {','.join(header)})")

    table = {name: [] for name in columns}
    for line, row in enumerate(rows[1:], start=2):
        if not any(field.strip() for field in row):
            continue
        where = f"{path}, line {line}"
        if len(row) != len(header):
            raise InputError(f"{where}: {len(row)} fields where the header has {len(header)}")
        for name in columns:
            field = row[header.index(name)].strip()
            if name == "corner":
                if not field:
                    raise InputError(f"{where}: empty corner")
                table[name].append(field)
            else:
                table[name].append(number(field, f"{where}, {name}"))
    if not table[columns[0]]:
        raise InputError(f"{path} has a header but no data")
    return table


def split_corners(table, corners, path):
    """One table for each wanted corner, which must have rows."""
    split = {}
    for corner in corners:
        rows = [i for i, name in enumerate(table["corner"]) if name == corner]
        if not rows:
            found = ", ".join(sorted(set(table["corner"])))
            raise InputError(f"{path} has no rows at corner {corner} (found: {found})")
        split[corner] = {name: [values[i] for i in rows]
                         for name, values in table.items() if name != "corner"}
    return split


def curve(table, x, y):
    """Points of one curve, in rising x."""
    pairs = sorted(zip(table[x], table[y]))
    return [p[0] for p in pairs], [p[1] for p in pairs]


def positive(table, columns, where):
    """Refuse values that a log axis would drop without a word."""
    for name in columns:
        for value in table[name]:
            if value <= 0:
                raise InputError(f"{where}: {name} = {value} cannot be drawn on a log scale")


def limit(name):
    """A limit of the lock, by its spec name."""
    if not LIMITS.is_file():
        raise InputError(f"{LIMITS} is missing")
    with LIMITS.open("rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    for spec in specs:
        if spec.get("name") == name:
            return spec.get("max", spec.get("min"))
    raise InputError(f"{LIMITS} has no spec {name}")


def load(build):
    """Every input of every picture, read before anything is drawn."""
    records = Path(build) / "records"
    model = Path(build) / "model"

    # missing files, all in one message
    missing = [records / file for file, _, _ in RECORDS.values() if not (records / file).is_file()]
    missing_model = [model / corner / file for file, _, corners in MODEL.values()
                     for corner in corners if not (model / corner / file).is_file()]
    if missing or missing_model:
        lines = [f"{path} is missing (make records writes it)" for path in missing]
        lines += [f"{path} is missing (the Python model writes it)" for path in missing_model]
        raise InputError("\n".join(lines))

    data = {"records": {}, "model": {}}
    for key, (file, columns, corners) in RECORDS.items():
        path = records / file
        data["records"][key] = split_corners(read_table(path, columns), corners, path)
    for key, (file, columns, corners) in MODEL.items():
        data["model"][key] = {corner: read_table(model / corner / file, columns) for corner in corners}

    # log axes
    for key, columns, model_columns, corners in (
            ("leak", ("pad_na", "supply_na"), ("pad_na",), LEAK_CORNERS),
            ("noise", ("freq_hz", "core_nv_rthz"), ("freq_hz", "core_nv_rthz"), CORNERS)):
        for corner in corners:
            positive(data["records"][key][corner], columns, f"{records / RECORDS[key][0]} at {corner}")
            positive(data["model"][key][corner], model_columns, str(model / corner / MODEL[key][0]))

    data["supply_limit"] = limit("supply_pad_zap")
    data["gate_limit"] = limit("gate_positive_zap")
    return data


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, which="major", color="0.88", linewidth=0.6)
    return fig, axes


def save(fig, axes, path, **legend):
    axes.legend(fontsize=7, framealpha=0.9, **legend)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": "doc/figures.py"})
    plt.close(fig)


def model_and_points(axes, data, key, corners, x, y, prefix=""):
    """The model's curve and the transistor points of one figure, a colour a corner."""
    for corner in corners:
        colour = COLOURS[corner]
        axes.plot(*curve(data["model"][key][corner], x, y), color=colour, linewidth=1.4,
                  label=f"{prefix}model, {corner}")
        points = data["records"][key][corner]
        axes.plot(points[x], points[y], "o", color=colour, markersize=4, label=f"{prefix}transistors, {corner}")


def draw_tlp_iv(data, path):
    """Pad, supply and input gate against the TLP current, as users of ESD cells read it.

    Nine curves share one legend of corners and one of signals, to keep it short.
    """
    fig, axes = figure()
    signals = (("pad_v", "pad", "-", "s"), ("supply_v", "supply", "--", "o"), ("core_v", "input gate", None, "^"))
    for corner in TLP_CORNERS:
        colour = COLOURS[corner]
        points = data["records"]["tlp_iv"][corner]
        for column, _, line, marker in signals:
            if line:
                axes.plot(*curve(data["model"]["tlp_iv"][corner], column, "current_a"), line, color=colour,
                          linewidth=1.2)
            axes.plot(points[column], points["current_a"], marker, color=colour, markersize=3.5,
                      markerfacecolor="none")
        highest = data["records"]["tlp_max"][corner]
        axes.plot(highest["supply_peak_v"], highest["max_current_a"], "D", color=colour, markersize=5)

    supply_limit = data["supply_limit"]
    gate_limit = data["gate_limit"]
    axes.axvline(supply_limit, color="0.3", linestyle="--", linewidth=1.0)
    axes.axvline(gate_limit, color="0.3", linestyle="-.", linewidth=1.0)
    axes.axhline(RATED_CURRENT, color="0.3", linestyle=":", linewidth=1.0)

    handles = [plt.Line2D([], [], color=COLOURS[corner], linewidth=3, label=corner) for corner in TLP_CORNERS]
    handles += [plt.Line2D([], [], color="0.2", linestyle=line or "none", marker=marker, markerfacecolor="none",
                           label=f"{name}" + (", model line" if line else "")) for _, name, line, marker in signals]
    handles += [plt.Line2D([], [], color="0.2", linestyle="none", marker="D", label="supply at the largest current"),
                plt.Line2D([], [], color="0.3", linestyle="--", label=f"{supply_limit:.1f} V supply limit"),
                plt.Line2D([], [], color="0.3", linestyle="-.", label=f"{gate_limit:.1f} V input gate limit"),
                plt.Line2D([], [], color="0.3", linestyle=":", label=f"rated {RATED_CURRENT:.2f} A")]
    axes.set_xlabel("voltage (V); points are transistors, lines the model")
    axes.set_ylabel("TLP current (A)")
    axes.set_title("TLP I-V, pad to ground", fontsize=10)
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    axes.legend(handles=handles, fontsize=7, framealpha=0.9, loc="upper left", bbox_to_anchor=(0.42, 0.99))
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": "doc/figures.py"})
    plt.close(fig)


def draw_wave(data, path, key, signals, title, legend="upper right"):
    """Waveforms of one stress at typical (solid) and at the worst corner (dashed), with both limits."""
    fig, axes = figure()
    corners = RECORDS[key][2]
    for corner, style in zip(corners, ("-", "--")):
        wave = data["records"][key][corner]
        for column, name, colour in signals:
            axes.plot(*curve(wave, "time_ns", column), color=colour, linestyle=style,
                      linewidth=1.2, label=f"{name}, {corner}")

    axes.axhline(data["supply_limit"], color="tab:blue", linestyle=":", linewidth=1.0,
                 label=f"{data['supply_limit']:.1f} V supply limit")
    axes.axhline(data["gate_limit"], color="tab:green", linestyle=":", linewidth=1.0,
                 label=f"{data['gate_limit']:.1f} V input gate limit")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(title, fontsize=10)
    bottom, top = axes.get_ylim()
    axes.set_ylim(min(0, bottom), max(top, data["gate_limit"] + 0.5))
    save(fig, axes, path, title="transistors", title_fontsize=7, ncol=2, loc=legend)


SUPPLY = ("supply_v", "supply", "tab:blue")
INPUT_GATE = ("core_v", "input gate", "tab:green")
CLAMP_GATE = ("gate_v", "clamp gate", "tab:purple")


def draw_zap_ps(data, path):
    draw_wave(data, path, "zap_ps", (SUPPLY, INPUT_GATE, CLAMP_GATE), f"Pad-to-ground TLP, {RATED_CURRENT:.2f} A")


def draw_hbm(data, path):
    draw_wave(data, path, "hbm", (SUPPLY, INPUT_GATE, CLAMP_GATE), "Pad-to-ground HBM, 2 kV")


def draw_powered(data, path):
    draw_wave(data, path, "powered", (SUPPLY, INPUT_GATE, ("trig_v", "TRIG", "tab:gray")),
              f"Pad-to-ground TLP on a powered cell, {RATED_CURRENT:.2f} A from 20 ns", legend="lower center")


def draw_leakage(data, path):
    # The model covers the pad diodes only; the supply's subthreshold leakage
    # is drawn from transistors alone, joined by a thin dotted line.
    fig, axes = figure()
    model_and_points(axes, data, "leak", LEAK_CORNERS, "temp_c", "pad_na", prefix="pad, ")
    for corner in LEAK_CORNERS:
        points = data["records"]["leak"][corner]
        axes.plot(points["temp_c"], points["supply_na"], "s:", color=COLOURS[corner], markersize=4,
                  linewidth=0.8, label=f"supply, transistors, {corner}")
    axes.set_yscale("log")
    axes.set_xlabel("temperature (\u00b0C)")
    axes.set_ylabel("leakage (nA)")
    axes.set_title("Pad and supply leakage", fontsize=10)
    save(fig, axes, path, ncol=2, loc="upper left")


def draw_pad_cap(data, path):
    fig, axes = figure()
    model_and_points(axes, data, "pad_cap", CORNERS, "pad_v", "added_pf")
    axes.set_xlabel("pad voltage (V)")
    axes.set_ylabel("added pad capacitance (pF)")
    axes.set_title("Added pad capacitance", fontsize=10)
    axes.set_ylim(bottom=0)
    save(fig, axes, path, loc="lower right")


def draw_noise(data, path):
    fig, axes = figure()
    model_and_points(axes, data, "noise", CORNERS, "freq_hz", "core_nv_rthz")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.grid(True, which="minor", color="0.95", linewidth=0.4)
    axes.yaxis.set_major_formatter(ticker.LogFormatter())
    axes.yaxis.set_minor_formatter(ticker.LogFormatter(minor_thresholds=(2, 0.5)))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density at the input gate (nV/\u221aHz)")
    axes.set_title("Input noise", fontsize=10)
    save(fig, axes, path, loc="best")


PICTURES = {
    "tlp_iv.png": draw_tlp_iv,
    "zap_ps.png": draw_zap_ps,
    "hbm.png": draw_hbm,
    "powered.png": draw_powered,
    "leakage.png": draw_leakage,
    "pad_cap.png": draw_pad_cap,
    "noise.png": draw_noise,
}


def main(arguments):
    if len(arguments) > 2:
        print("usage: figures.py [BUILD_FOLDER [OUT_FOLDER]]", file=sys.stderr)
        return 2
    build = Path(arguments[0]) if arguments else ROOT / "build"
    out = Path(arguments[1]) if len(arguments) > 1 else ROOT / "doc"

    try:
        data = load(build)
    except InputError as error:
        print(f"figures: no picture written\n{error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name, draw in PICTURES.items():
        draw(data, out / name)
        print(out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
