"""Writes the generated tables of doc/datasheet.rst from the sign-off, model and record runs."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "records"))

from hbm import GATE_LIMIT_V, SUPPLY_LIMIT_V  # noqa: E402
from modes import MODES  # noqa: E402

DATASHEET = ROOT / "doc" / "datasheet.rst"
LIMITS = ROOT / "signoff" / "ain_pad.limits.toml"
CONFIG = ROOT / "signoff" / "ain_pad.toml"
SUMMARY = ROOT / "records" / "summary.csv"
BLOCKS = {
    "rc_detector": "Detector time constant, inverter on TRIG",
    "trigger_inverter": "Supply in the first 2 ns of the TLP, drawn inverter",
    "clamp_unit": "Clamp unit drop at 150 mA, gate on drain",
    "primary_diodes": "Capacitance the drawn primary diodes add to PAD at half supply",
    "secondary_guard": "CORE above VDD with 1 mA through R_ser",
    "ain_pad_cell": "Capacitance the whole drawn cell adds to PAD, bond pad included",
}
# each stress mode's current path; its pins come from the modes bench
PATHS = {
    "ps": "D_up, rails, clamp",
    "ns": "D_dn",
    "pd": "D_up",
    "nd": "clamp, then D_dn",
    "dsp": "clamp",
    "dsn": "clamp drain junctions",
}
SCALED = {"mA": ("uA", 1e3)}
# rows whose figure is not a transistor run of the extracted cell
SOURCES = {
    "model_agreement": "model against extracted",
    "hbm_source_peak": "tester alone",
    "hbm_source_rise": "tester alone",
    "hbm_source_decay": "tester alone",
}
# stress, rating, and the rows of its supply, input gate and negative input gate
RATINGS = (
    ("HBM, PAD to VSS, both polarities", "2 kV", ("supply_hbm_pad",), ("gate_hbm_pad",),
     ("gate_negative_hbm_pad",)),
    ("HBM, VDD to VSS", "2 kV", ("supply_hbm_rail",), ("gate_hbm_rail",), ()),
    ("TLP 100 ns, the six modes", "1.33 A", ("supply_pad_zap", "supply_rail_zap", "function"),
     ("gate_positive_zap",), ("gate_negative_zap",)),
    ("TLP 100 ns, pad to pad", "1.33 A", ("supply_pin_to_pin",), ("gate_pin_to_pin",),
     ("gate_negative_pin_to_pin",)),
    ("TLP 100 ns, PAD to VSS, powered", "1.33 A", ("supply_powered",), ("gate_powered",), ()),
    ("TLP 1.2 ns, PAD and VDD to VSS", "1.33 A", ("supply_fast_zap",), (), ()),
)


class InputError(Exception):
    pass


def text_of(path, writer):
    """The text of a run's file; a missing one is an error that names what writes it."""
    if not path.is_file():
        raise InputError(f"{path} is missing ({writer} writes it)")
    return path.read_text()


def read_csv(path, writer, parse):
    """(line, parse(line)) for each line of a CSV table; a garbled line is an error."""
    for record in csv.DictReader(text_of(path, writer).splitlines()):
        try:
            yield record, parse(record)
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path}: garbled line {record}") from None


def read_values(path):
    """{(row, corner): [values]} from a sign-off run's values.csv; samples add values."""
    values = {}
    for record, value in read_csv(path, "signoff run", lambda record: float(record["value"])):
        corner = record["where"].split()[0]
        values.setdefault((record["row"], corner), []).append(value)
    if not values:
        raise InputError(f"{path} holds no figure")
    return values


def read_figures(path):
    """{corner: {name: value}} from the model's lines 'model CORNER: name=value, ...'."""
    found = {}
    for line in text_of(path, "make model").splitlines():
        match = re.match(r"^model (\w+): (.*)$", line)
        if not match:
            raise InputError(f"{path}: unparsed line {line!r}")
        pairs = [pair.split("=") for pair in match.group(2).split(", ")]
        try:
            found[match.group(1)] = {name: float(value) for name, value in pairs}
        except ValueError:
            raise InputError(f"{path}: garbled line {line!r}") from None
    return found


def read_summary(path):
    """{(figure, corner): (value, unit)} from records/summary.csv; a failed run stays text."""
    lines = [line for line in text_of(path, "make records").splitlines() if not line.startswith("#")]
    found = {}
    for record in csv.DictReader(lines):
        found[(record["figure"], record["corner"])] = (record["value"], record["unit"])
    return found


def bench_log(folder, corner, name):
    """The text of one bench's log at one corner of a sign-off run."""
    log = folder / corner / name
    return log, text_of(log, "signoff run")


def mode_supplies(folder, corners):
    """{(mode, corner): supply} from the modes bench's logs."""
    found = {}
    for corner in corners:
        log, text = bench_log(folder, corner, "command.log")
        for line in text.splitlines():
            match = re.match(r"^supply_v_(\w+) = ([-+0-9.eE]+)$", line.strip())
            if match:
                found[(match.group(1), corner)] = float(match.group(2))
        for mode in MODES:
            if (mode, corner) not in found:
                raise InputError(f"{log} has no supply for mode {mode}")
    return found


def show(value, unit):
    if unit in SCALED and abs(value) < 0.1:
        unit, scale = SCALED[unit]
        value *= scale
    if abs(value) >= 100:
        return f"{value:.0f} {unit}"
    return f"{value:.3g} {unit}"


def end(found, pick, unit):
    """One end of a row's range, with its corner where the corners differ."""
    value, corner = pick(found)
    if len({round(value, 12) for value, _ in found}) == 1:
        return show(value, unit) + (", every corner" if len({corner for _, corner in found}) > 1 else "")
    return f"{show(value, unit)}, {corner}"


def limit_text(spec):
    if "max" in spec and "min" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {spec['unit']}"
    if "max" in spec:
        return f"at most {spec['max']:g} {spec['unit']}"
    return f"at least {spec['min']:g} {spec['unit']}"


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def characteristics(specs, corners, values):
    """One line a row: its range over the corners, its typical figure, its limit and its source."""
    abouts = [spec["about"] for spec in specs]
    rows = []
    for spec in specs:
        found = [(value, corner) for corner in spec.get("corners", corners)
                 for value in values.get((spec["name"], corner), [])]
        if not found:
            raise InputError(f"no figure for row {spec['name']}")
        unit = spec["unit"]
        typical = [value for value, corner in found if corner == "tt"]
        source = SOURCES.get(spec["name"], "extracted")
        if spec.get("samples"):
            source += f", {spec['samples']} mismatch samples"
        about = spec["about"] + (" (stretch)" if spec.get("stretch") else "")
        # a row kept at typical beside its every-corner twin says so
        if spec.get("corners") == ["tt"] and abouts.count(spec["about"]) > 1:
            about += ", typical corner"
        if len(found) == 1 and not typical:
            source += f", {found[0][1]}"
        rows.append([about, end(found, min, unit), show(typical[0], unit) if typical else "",
                     end(found, max, unit), limit_text(spec), source])
    return table(["Characteristic", "Min", "Typical", "Max", "Limit", "Source"], rows, [34, 14, 10, 14, 14, 14])


def electrical(limits, values):
    return characteristics(limits["spec"], [corner["name"] for corner in limits["corner"]], values)


def stress(config, limits, values):
    """The rows of the configuration beyond the locked ones."""
    return characteristics(config["spec"], [corner["name"] for corner in limits["corner"]], values)


def worst(values, rows, pick):
    """The worst figure over rows and corners, as text with its corner."""
    found = [(value, corner) for (row, corner), group in values.items() if row in rows for value in group]
    if not found:
        raise InputError(f"no figure for {', '.join(rows)}")
    value, corner = pick(found)
    return f"{value:.2f} V, {corner}"


def ratings(values):
    rows = []
    for stress_name, rating, supply, gate, gate_min in RATINGS:
        rows.append([stress_name, rating, worst(values, supply, max),
                     worst(values, gate, max) if gate else "",
                     worst(values, gate_min, min) if gate_min else ""])
    return table(["Stress", "Rating", "Supply, worst", "Input gate, worst", "Input gate, negative, worst"],
                 rows, [34, 12, 18, 18, 18])


def read_search(path, level):
    """{corner: best point} from a search's table of make records."""
    found = {}
    for record, point in read_csv(path, "make records",
                                  lambda record: {name: float(value) for name, value in record.items()
                                                  if name != "corner"}):
        found[record["corner"]] = point
    if not found or any(level not in point for point in found.values()):
        raise InputError(f"{path} holds no {level}")
    return found


def clamping(hbm, fast, corners):
    """The largest HBM level and 1.2 ns pulse inside the voltage limits at each corner, with what limits them."""
    rows = []
    for corner in corners:
        if corner not in hbm or corner not in fast:
            raise InputError(f"no HBM or 1.2 ns search at {corner}")
        level = hbm[corner]
        bound = "input gate" if level["gate_peak_v"] - GATE_LIMIT_V > level["supply_peak_v"] - SUPPLY_LIMIT_V \
            else "supply"
        pulse = fast[corner]
        side = "pad" if pulse["supply_peak_ps_v"] >= pulse["supply_peak_ds_v"] else "supply"
        rows.append([corner, f"{level['max_level_v'] / 1000:.2f} kV", f"{level['peak_a']:.2f} A", bound,
                     f"{pulse['max_current_a']:.2f} A", f"{side} to ground"])
    return table(["Corner", "HBM level, pad to ground", "Its peak current", "Limited by",
                  "1.2 ns pulse current", "Limited by the stress on"], rows)


def plateaus(folder, corners):
    """{corner: supply on the flat top} from the pin-to-pin bench's logs."""
    found = {}
    for corner in corners:
        log, text = bench_log(folder, corner, "run.log")
        lines = [line for line in text.splitlines() if line.startswith("supply_plateau_v = ")]
        if len(lines) != 1:
            raise InputError(f"{log} has {len(lines)} supply_plateau_v lines, not one")
        found[corner] = float(lines[0].split("=")[1])
    return found


def model_modes(figures, values, plateau, corners):
    rows = []
    def beside(model, transistors):
        return [f"{transistors:.3f} V", f"{model:.3f} V", f"{100 * abs(model - transistors) / transistors:.1f} %"]

    for corner in corners:
        found = figures[corner]
        rows.append([corner, f"{found['model_hbm_peak_a']:.3f} A",
                     *beside(found["model_hbm_supply_v"], values[("supply_hbm_pad", corner)][0]),
                     f"{found['model_pin_to_pin_current_a']:.3f} A",
                     *beside(found["model_pin_to_pin_supply_v"], plateau[corner])])
    return table(["Corner", "HBM peak, model", "HBM supply, transistors", "HBM supply, model", "Error",
                  "Pin-to-pin current, model", "Pin-to-pin supply on the top, transistors",
                  "Pin-to-pin supply, model", "Error"], rows)


def blocks(build):
    rows = []
    for cell, about in BLOCKS.items():
        config = tomllib.loads((ROOT / "signoff" / f"{cell}.toml").read_text())
        spec = config["spec"][0]
        values = read_values(build / "signoff" / cell / "spec" / "values.csv")
        found = [(value, corner) for (row, corner), group in values.items() if row == spec["name"]
                 for value in group]
        rows.append([about, end(found, min, spec["unit"]), show(values[(spec["name"], "tt")][0], spec["unit"]),
                     end(found, max, spec["unit"]), limit_text(spec)])
    return table(["Block characteristic", "Min", "Typical", "Max", "Limit"], rows, [40, 16, 12, 16, 16])


def modes(supplies, corners):
    rows = []
    for mode, (stressed, sign, grounded) in MODES.items():
        worst = max((supplies[(mode, corner)], corner) for corner in corners)
        name = mode.upper() if len(mode) == 2 else "DS" + ("-" if mode.endswith("n") else "+")
        rows.append([name, f"{stressed.upper()} {sign or '+'}", grounded.upper(), PATHS[mode],
                     f"{supplies[(mode, 'tt')]:.2f} V", f"{worst[0]:.2f} V, {worst[1]}"])
    return table(["Mode", "Stressed", "Grounded", "Path", "Supply, tt", "Supply, worst"], rows)


def model(figures, values, corners):
    rows = []
    for corner in corners:
        if corner not in figures:
            raise InputError(f"no model run at {corner}")
        found = figures[corner]
        rows.append([corner, f"{found['transistor_supply_v']:.3f} V", f"{found['model_supply_v']:.3f} V",
                     f"{found['clamp_error_pct']:.2f} %", f"{found['model_largest_current_a']:.2f} A",
                     f"{values[('pad_capacitance', corner)][0]:.3f} pF", f"{found['model_added_pf']:.3f} pF",
                     f"{values[('pad_leakage', corner)][0]:.3f} nA", f"{found['model_pad_leak_85c_na']:.3f} nA",
                     f"{found['model_noise_nv_rthz']:.2f} nV/rtHz"])
    return table(["Corner", "Supply, transistors", "Supply, model", "Error", "Largest TLP current, model",
                  "Added capacitance, transistors", "Added capacitance, model", "Pad leakage at 85 C, transistors",
                  "Pad leakage at 85 C, model",
                  "Noise at 1 kHz, model"], rows)


def read_tlp(path):
    """{corner: [(current, input gate)]} from make records' TLP I-V points."""
    found = {}
    for record, point in read_csv(path, "make records",
                                  lambda record: (float(record["current_a"]), float(record["core_v"]))):
        found.setdefault(record["corner"], []).append(point)
    return found


def crossing(points, limit):
    """The current at which the second figure of (current, figure) points first reaches limit,
    linear between points; None when no point reaches it."""
    points = sorted(points)
    if not points or points[0][1] >= limit:
        raise InputError(f"the lowest point already reaches {limit}")
    for (current, figure), (next_current, next_figure) in zip(points, points[1:]):
        if next_figure >= limit:
            return current + (limit - figure) / (next_figure - figure) * (next_current - current)
    return None


def capacity(summary, figures, points, gate_limit):
    rows = []
    for corner in ("tt", "ss_hot", "ff_hot"):
        value, unit = summary.get(("tlp_max_current", corner), ("no record", ""))
        shown = f"{float(value):.2f} {unit}" if re.match(r"^[-+0-9.eE]+$", value) else value
        gate = crossing(points[corner], gate_limit) if corner in points else None
        rows.append([corner, shown, f"{figures[corner]['model_largest_current_a']:.2f} A",
                     "no record" if corner not in points else
                     "beyond the last point" if gate is None else f"{gate:.2f} A"])
    return table(["Corner", "Supply at 4.0 V, transistors", "Supply at 4.0 V, model",
                  f"Input gate at {gate_limit:g} V, transistors"], rows)


def fits(log):
    """The model bench's fit lines at one corner, as a table."""
    rows = [re.match(r"^fit ([^:]+): (.*)$", line).groups() for line in text_of(log, "make model").splitlines()
            if line.startswith("fit ")]
    if not rows:
        raise InputError(f"{log} holds no fit")
    return table(["Fit", "Parameters, and the worst miss of a simulated point"], [list(row) for row in rows], [20, 80])


def generated(build):
    limits = tomllib.loads(LIMITS.read_text())
    config = tomllib.loads(CONFIG.read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    values = read_values(build / "signoff" / "ain_pad" / "spec" / "values.csv")
    figures = read_figures(build / "model" / "figures.txt")
    return {
        "electrical": electrical(limits, values),
        "stress": stress(config, limits, values),
        "ratings": ratings(values),
        "clamping": clamping(read_search(build / "records" / "hbm_max.csv", "max_level_v"),
                             read_search(build / "records" / "fast_max.csv", "max_current_a"), corners),
        "model_modes": model_modes(figures, values,
                                   plateaus(build / "signoff" / "ain_pad" / "spec" / "pin_to_pin", corners), corners),
        "blocks": blocks(build),
        "modes": modes(mode_supplies(build / "signoff" / "ain_pad" / "spec" / "modes", corners), corners),
        "model": model(figures, values, corners),
        "fits": fits(build / "model" / "tt" / "command.log"),
        "capacity": capacity(read_summary(SUMMARY), figures, read_tlp(build / "records" / "tlp_iv.csv"),
                             next(spec["max"] for spec in limits["spec"] if spec["name"] == "gate_positive_zap")),
    }


def fill(text, tables):
    """The datasheet with each generated block between its markers replaced."""
    for name, body in tables.items():
        pattern = re.compile(rf"(^\.\. generated {name}\n)(.*?)(^\.\. end generated {name}\n)", re.M | re.S)
        if not pattern.search(text):
            raise InputError(f"{DATASHEET} has no markers for {name}")
        text = pattern.sub(lambda match: match.group(1) + "\n" + body + "\n\n" + match.group(3), text)
    return text


def main(arguments):
    build = Path(arguments[0]) if arguments else ROOT / "build"
    try:
        text = fill(DATASHEET.read_text(), generated(build))
    except InputError as error:
        print(f"tables: datasheet not changed\n{error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
