"""model: block simulations at the corner, the fitted model of ain_pad, and its error against the whole cell."""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import spice_run  # noqa: E402
from model import equations, fit, netlist  # noqa: E402

SUPPLY_LIMIT_V = 4.0
LEAKAGE_TEMPS = (-20, 0, 27, 55, 85)
CLAMP_FIT_FROM_A = 0.005
DIODE_FIT_FROM_A = 0.01
FIGURE = re.compile(r"^(\w+) = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$")


def diode_fixes():
    """The kit's diode models altered as in every whole-cell bench, ahead of the analysis."""
    return f".include {ROOT / 'benches' / 'kit_diodes.inc'}\n"


CLAMP_IV = """* clamp unit, gate on drain
xunit drain drain 0 clamp_unit
vdrain drain 0 0
.control
dc vdrain 0 4.5 0.025
let current = -i(vdrain)
wrdata clamp_iv.txt current
.endc
"""

DIODE_IV = """* up diode forward, supply grounded
xprimary pad supply 0 primary_diodes
vsupply supply 0 0
ipad 0 pad 0
.control
dc ipad 0.005 3 0.005
wrdata diode_iv.txt v(pad)
.endc
"""

DOWN_IV = """* down diode forward, supply grounded
xprimary pad supply 0 primary_diodes
vsupply supply 0 0
ipad pad 0 0
.control
dc ipad 0.005 3 0.005
let drop = -v(pad)
wrdata down_iv.txt drop
.endc
"""

BREAKDOWN = """* down diode reverse, up diode shorted
xprimary pad pad 0 primary_diodes
ipad 0 pad 0
.control
dc ipad 0.001 2 0.001
wrdata breakdown.txt v(pad)
.endc
"""

# The junctions' own reverse currents at 27 C and below sit under the 1 pA
# that the default gmin passes at these biases, so this deck lowers gmin to let
# the fitted law see them. The loop variable is not called temp, because
# ngspice would take it for the option of that name.
LEAKAGE = """* pad diodes at half supply, at each temperature
.option gmin=1e-21
xprimary pad supply_diodes 0 primary_diodes
xguard pad core supply_diodes 0 secondary_guard
vdiodes supply_diodes 0 {vdd}
vpad pad 0 {half}
.control
foreach celsius {temps}
  option temp = $celsius
  op
  let up = -i(vdiodes)
  let down = i(vpad) + i(vdiodes)
  echo "leak $celsius $&up $&down"
end
.endc
"""

CV = """* pad diodes at 1 MHz, supply 5 V, pad swept over 0 to 5 V
xprimary pad supply 0 primary_diodes
xguard pad core supply 0 secondary_guard
vsupply supply 0 5
vground ground 0 0
vpad pad 0 dc 0 ac 1
.control
foreach level 0 0.5 1 1.5 2 2.5 3 3.5 4 4.5 5
  alter vpad dc = $level
  ac lin 1 1meg 1meg
  let up = abs(imag(i(vsupply)))/(2*pi*1e6)
  let total = abs(imag(i(vpad)))/(2*pi*1e6)
  let down = total - up
  echo "cv $level $&up $&down"
end
.endc
"""

# KLU breaks .noise, so the sparse solver is named and checked in the log
NOISE = """* series resistor noise at the input gate, pad from a 0 ohm source
.options sparse
xguard pad core supply 0 secondary_guard
xinput supply core supply supply sky130_fd_pr__pfet_01v8 w=40 l=1 ad=20 as=20 pd=41 ps=41
vsupply supply 0 {vdd}
vpad pad 0 dc {half} ac 1
.control
noise v(core) vpad dec 5 1 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
"""


def run(name, body, work, header, cells):
    """One ngspice run in its own folder; its folder and log, or an error when it fails."""
    folder = work / name
    text = f"* model: {name}\n.include {header}\n.include {cells}\n{body}\n.end\n"
    log = spice_run.run(folder, name, text, init=("set wr_singlescale", "set wr_vecnames"))
    if re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"{name}: ngspice printed an error, see {folder}/run.log")
    if re.search(r"transient op|gmin stepping failed|source stepping failed", log, re.IGNORECASE):
        raise RuntimeError(f"{name}: operating point did not converge, see {folder}/run.log")
    return folder, log


def table(path, columns):
    """Columns of a wrdata file, checked for length and for numbers."""
    if not path.exists():
        raise RuntimeError(f"{path} was not written")
    rows = path.read_text().split("\n")
    data = []
    for row in rows[1:]:
        if row.strip():
            data.append([float(value) for value in row.split()])
    data = np.array(data)
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 5:
        raise RuntimeError(f"{path} holds {data.shape}, not rows of {columns} numbers")
    return data.T


def echoed(log, tag, count):
    """Rows of numbers that a deck echoed after a tag."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != count + 1:
                raise RuntimeError(f"garbled {tag} line: {line!r}")
            rows.append([float(word) for word in words[1:]])
    if not rows:
        raise RuntimeError(f"no {tag} lines in the log")
    return np.array(rows).T


def rails(work, header, cells):
    """Well, supply rail and ground rail lumps of ain_pad, from its own resistor lines."""
    lines = [" ".join(words) for words in
             netlist.elements((ROOT / "cells" / "ain_pad.spice").read_text(), "ain_pad", "r")]
    body = "\n".join(lines) + """
vsupply vdd 0 0
vground vss 0 0
iwell 0 vdd_well 1
idown 0 vss_well 1
iclamp 0 vdd_clamp 1
ireturn vss_clamp 0 1
.control
op
echo "rails $&v(vdd_well) $&v(vss_well) $&v(vdd_clamp) $&v(vss_clamp)"
.endc
"""
    _, log = run("rails", body, work, header, cells)
    well, down, supply, ground = echoed(log, "rails", 4)[:, 0]
    if not (0 < well < 100 and 0 < down < 100 and 0 < supply < 10 and -10 < ground < 0):
        raise RuntimeError(f"rail lumps out of range: {well}, {down}, {supply}, {ground} ohm")
    return well, down, supply - ground


def tlp_source(deck, pin="pad"):
    """Top voltage and resistance of the TLP source in a zap deck, driving pin."""
    text = deck.read_text().lower()
    pwl = re.search(r"^vtlp\s+source\s+0\s+pwl\(([^)]*)\)", text, re.MULTILINE)
    resistor = re.search(rf"^rtlp\s+source\s+{pin}\s+(\S+)", text, re.MULTILINE)
    if not pwl or not resistor:
        raise RuntimeError(f"{deck} has no vtlp pwl source or rtlp resistor")
    levels = [netlist.spice_number(value) for value in pwl.group(1).split()[1::2]]
    return max(levels), netlist.spice_number(resistor.group(1))


def whole_cell(work, header, cells):
    """The supply's peak and the delivered current from benches/zap_ps.sp at this corner."""
    body = (ROOT / "benches" / "zap_ps.sp").read_text().split("\n", 1)[1]
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)
    _, log = run("zap_ps", body, work, header, cells)
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if "supply_peak_v" not in found:
        raise RuntimeError("the whole-cell TLP printed no supply_peak_v")
    return found["supply_peak_v"], found["current_a"]


def law(fitted):
    """A fit's parameters without its residual."""
    return {name: value for name, value in fitted.items() if name != "worst"}


def error_pct(model, transistors):
    """Relative error of the model against the transistors, in percent."""
    if not transistors > 0:
        raise ValueError("the transistor figure must be positive")
    return 100.0 * abs(model - transistors) / transistors


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows([f"{value:.6g}" for value in row] for row in rows)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rail_clamp = ROOT / "cells" / "rail_clamp.spice"

    # clamp width, as simulated
    width_um, units = netlist.clamp_width(rail_clamp.read_text(), Path(cells).read_text())
    unit_um = netlist.unit_width(netlist.subcircuits(Path(cells).read_text()))
    print(f"clamp_width_um = {width_um:.1f}")
    print(f"clamp_units = {units}")

    # block simulations
    folder, _ = run("clamp_iv", CLAMP_IV, work, header, cells)
    voltage, current = table(folder / "clamp_iv.txt", 2)
    clamp = fit.clamp(voltage, current, unit_um, CLAMP_FIT_FROM_A)

    folder, _ = run("diode_iv", diode_fixes() + DIODE_IV, work, header, cells)
    forward_a, forward_v = table(folder / "diode_iv.txt", 2)
    used = forward_a >= DIODE_FIT_FROM_A
    diode = fit.diode(forward_a[used], forward_v[used], temp_c)

    folder, _ = run("down_iv", diode_fixes() + DOWN_IV, work, header, cells)
    down_a, down_v = table(folder / "down_iv.txt", 2)
    used = down_a >= DIODE_FIT_FROM_A
    down_diode = fit.diode(down_a[used], down_v[used], temp_c)

    folder, _ = run("breakdown", diode_fixes() + BREAKDOWN, work, header, cells)
    reverse_a, reverse_v = table(folder / "breakdown.txt", 2)
    knee = fit.breakdown(reverse_a, reverse_v)

    well_ohm, down_ohm, rail_ohm = rails(work, header, cells)

    body = LEAKAGE.format(vdd=vdd, half=vdd / 2, temps=" ".join(str(t) for t in LEAKAGE_TEMPS))
    _, log = run("leakage", diode_fixes() + body, work, header, cells)
    temps, up, down = echoed(log, "leak", 3)
    leak_up = fit.leakage(temps, np.abs(up))
    leak_down = fit.leakage(temps, np.abs(down))

    _, log = run("cv", diode_fixes() + CV, work, header, cells)
    levels, cap_up, cap_down = echoed(log, "cv", 3)
    junction_up = fit.junction(5.0 - levels, cap_up)
    junction_down = fit.junction(levels, cap_down)
    wire = netlist.wire_cap((ROOT / "cells" / "ain_pad.spice").read_text(), "ain_pad", ["pad", "core"])

    folder, log = run("noise", diode_fixes() + NOISE.format(vdd=vdd, half=vdd / 2), work, header, cells)
    if "Using SPARSE" not in log:
        raise RuntimeError("noise did not run on the sparse solver")
    freq_hz, density = table(folder / "noise.txt", 2)
    resistor = fit.noise(freq_hz, density, temp_c)

    # the model
    pad = equations.Pad(width_um=width_um, gain=clamp["gain"], threshold=clamp["threshold"],
                        alpha=clamp["alpha"], knee=clamp["knee"], saturation=diode["saturation"],
                        ideality=diode["ideality"], series=diode["series"], well_ohm=well_ohm,
                        rail_ohm=rail_ohm, breakdown_v=knee["knee_v"], breakdown_slope=knee["slope_v"],
                        down_ohm=knee["series"] + down_ohm, temp_c=temp_c)
    source_v, source_ohm = tlp_source(ROOT / "benches" / "zap_ps.sp")
    tlp_a, model_supply, model_pad = pad.tlp(source_v, source_ohm)
    largest_a = pad.largest_current(SUPPLY_LIMIT_V)
    hbm_level, hbm_ohm, hbm_henry, hbm_farad = netlist.hbm_network((ROOT / "benches" / "hbm_tester.inc").read_text())
    hbm_a, hbm_supply, hbm_pad = pad.hbm(hbm_level, hbm_ohm, hbm_henry, hbm_farad)
    pin_to_pin = equations.PinToPin(pad=pad, saturation=down_diode["saturation"], ideality=down_diode["ideality"],
                                    series=down_diode["series"] + down_ohm)
    pin_to_pin_a, pin_to_pin_supply, pin_to_pin_pad = pin_to_pin.tlp(
        *tlp_source(ROOT / "benches" / "pin_to_pin.sp", pin="pad1"))

    def pad_leak_a(temp):
        return np.abs(equations.leakage(temp, **law(leak_down))
                      - equations.leakage(temp, **law(leak_up)))

    def added_pf(pad_v):
        up_part = equations.junction_cap(vdd - np.asarray(pad_v), junction_up["wire"], junction_up["zero_bias"],
                                         junction_up["potential"], junction_up["grading"])
        down_part = equations.junction_cap(pad_v, junction_down["wire"], junction_down["zero_bias"],
                                           junction_down["potential"], junction_down["grading"])
        return (up_part + down_part + wire) * 1e12

    print(f"fit clamp: K {clamp['gain']:.4g} A/um, V_T {clamp['threshold']:.3f} V, alpha {clamp['alpha']:.3f}, knee {clamp['knee']:.3f} V, "
          f"worst {100 * clamp['worst']:.1f}%, unit {unit_um:g} um")
    print(f"fit up diode: I_S {diode['saturation']:.3g} A, n {diode['ideality']:.3f}, "
          f"R_S {diode['series']:.4f} ohm, worst {100 * diode['worst']:.2f}%")
    print(f"fit down diode: I_S {down_diode['saturation']:.3g} A, n {down_diode['ideality']:.3f}, "
          f"R_S {down_diode['series']:.4f} ohm, worst {100 * down_diode['worst']:.2f}%")
    print(f"fit down diode breakdown: V_B {knee['knee_v']:.3f} V at 1 mA, V_s {knee['slope_v']:.4f} V, "
          f"R_S {knee['series']:.4f} ohm, worst {100 * knee['worst']:.2f}%")
    print(f"fit lumps: up well {well_ohm:.4f} ohm, down well {down_ohm:.4f} ohm, rails {rail_ohm:.4f} ohm")
    for name, fitted in (("up diodes", leak_up), ("down diodes", leak_down)):
        print(f"fit leakage, {name}: {fitted['at_reference']:.4g} A at 27 C, E_a {fitted['activation_ev']:.3f} eV, "
              f"p {fitted['exponent']:.2f}, worst {100 * fitted['worst']:.1f}%")
    for name, fitted in (("up", junction_up), ("down", junction_down)):
        print(f"fit junction {name}: C_w {fitted['wire'] * 1e15:.1f} fF, C_j0 {fitted['zero_bias'] * 1e15:.1f} fF, "
              f"phi {fitted['potential']:.3f} V, m {fitted['grading']:.3f}, worst {100 * fitted['worst']:.2f}%")
    print(f"fit noise: R {resistor['resistance']:.1f} ohm, C {resistor['capacitance'] * 1e15:.1f} fF, "
          f"worst {100 * resistor['worst']:.2f}%")

    # the model's figures
    print(f"model_tlp_current_a = {tlp_a:.4f}")
    print(f"model_supply_v = {model_supply:.4f}")
    print(f"model_pad_v = {model_pad:.4f}")
    print(f"model_largest_current_a = {largest_a:.3f}")
    print(f"model_hbm_peak_a = {hbm_a:.4f}")
    print(f"model_hbm_supply_v = {hbm_supply:.4f}")
    print(f"model_hbm_pad_v = {hbm_pad:.4f}")
    print(f"model_pin_to_pin_current_a = {pin_to_pin_a:.4f}")
    print(f"model_pin_to_pin_supply_v = {pin_to_pin_supply:.4f}")
    print(f"model_pin_to_pin_pad_v = {pin_to_pin_pad:.4f}")
    print(f"model_pad_leak_85c_na = {pad_leak_a(85.0) * 1e9:.4f}")
    print(f"model_added_pf = {added_pf(vdd / 2):.4f}")
    print(f"model_noise_nv_rthz = {equations.noise_density(1e3, resistor['resistance'], resistor['capacitance'], temp_c) * 1e9:.4f}",
          flush=True)

    # curves for the datasheet
    clamp_currents = np.linspace(0.1, pad.clamp_current_at(SUPPLY_LIMIT_V), 40)
    write(work / "tlp_iv.csv", ["current_a", "supply_v", "pad_v"], [pad.point(i) for i in clamp_currents])
    temps = np.arange(-20.0, 86.0, 5.0)
    write(work / "leak_temp.csv", ["temp_c", "pad_na", "up_na", "down_na"],
          zip(temps, pad_leak_a(temps) * 1e9,
              equations.leakage(temps, **law(leak_up)) * 1e9,
              equations.leakage(temps, **law(leak_down)) * 1e9))
    levels = np.linspace(0.0, vdd, 19)
    write(work / "pad_cap.csv", ["pad_v", "added_pf"], zip(levels, added_pf(levels)))
    freqs = np.logspace(0, 8, 41)
    write(work / "noise.csv", ["freq_hz", "core_nv_rthz"],
          zip(freqs, equations.noise_density(freqs, resistor["resistance"], resistor["capacitance"], temp_c) * 1e9))

    # the transistors' figure
    transistors, delivered = whole_cell(work, header, cells)
    print(f"transistor_supply_v = {transistors:.4f}")
    print(f"transistor_current_a = {delivered:.4f}")
    print(f"clamp_error_pct = {error_pct(model_supply, transistors):.3f}")


if __name__ == "__main__":
    main()
