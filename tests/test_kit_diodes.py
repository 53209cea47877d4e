import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import kit_diodes  # noqa: E402

LISTING = """\t* stub

   3137 : d.xdut.x0.dsky130_fd_pr__diode_pd2nw_05v5 pad vdd xdut.x0:pdiode area=    3.0e+01     pj=    6.2e+01
   3139 : .model xdut.x0:pdiode d level=3 tlevc=1 area=1e12
   3001 : d.xdut.x7.dsky130_fd_pr__diode_pw2nd_05v5 0 pad xdut.x7:ndiode area=    6.0e+01     pj=    1.2e+02
   3296 : r.xdut.xr.rsky130_fd_pr__res_generic_po pad core r=    9.9e+02
   6978 : vpad pad 0 0.9
"""
INVENTORY = "\nCircuit Inventory\n\nDiode: 2\nResistor: 1\nVsource: 1\n"
VALUES = """
@xdut.x0:pdiode[rs] = 0.0000000000e+00
@xdut.x7:ndiode[rs] = 0.0000000000e+00
@xdut.x7:ndiode[php] = 1.0000000000e+01
"""


# reading the listing

def test_listing_gives_each_kit_diode_with_its_changes():
    found = kit_diodes.kit_diodes(LISTING)
    assert [(model, values) for _, model, values in found] == [
        ("xdut.x0:pdiode", {"rs": 0.0}), ("xdut.x7:ndiode", {"rs": 0.0, "php": 10.0})]


def test_changes_alter_one_parameter_a_line():
    script = kit_diodes.changes(kit_diodes.kit_diodes(LISTING))
    assert script.startswith("*ng_script\n")
    assert "altermod xdut.x7:ndiode rs=0\naltermod xdut.x7:ndiode php=10\n" in script
    assert script.count("print @") == 3


def test_text_that_is_no_listing_is_refused():
    with pytest.raises(kit_diodes.DiodeError):
        kit_diodes.kit_diodes("xup pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=30 perim=62\n")


# the check

def test_every_diode_altered_is_confirmed():
    verdict = kit_diodes.check(kit_diodes.kit_diodes(LISTING), INVENTORY, VALUES)
    assert 'echo "kit diodes altered: 2 of 2"' in verdict
    assert "quit" not in verdict


def test_a_diode_left_out_stops_the_run():
    values = VALUES.replace("@xdut.x0:pdiode[rs] = 0.0000000000e+00\n", "")
    verdict = kit_diodes.check(kit_diodes.kit_diodes(LISTING), INVENTORY, values)
    assert "quit 1" in verdict and "1 kit diodes altered of 2" in verdict


def test_a_diode_still_at_the_kit_value_stops_the_run():
    values = VALUES.replace("[php] = 1.0000000000e+01", "[php] = 2.0000000000e-01")
    assert "quit 1" in kit_diodes.check(kit_diodes.kit_diodes(LISTING), INVENTORY, values)


def test_a_diode_outside_the_listing_stops_the_run():
    inventory = INVENTORY.replace("Diode: 2", "Diode: 3")
    assert "quit 1" in kit_diodes.check(kit_diodes.kit_diodes(LISTING), inventory, VALUES)


def test_garbled_values_and_inventory_are_refused():
    diodes = kit_diodes.kit_diodes(LISTING)
    with pytest.raises(kit_diodes.DiodeError):
        kit_diodes.check(diodes, INVENTORY, VALUES + "@xdut.x0:pdiode[rs] = about zero\n")
    with pytest.raises(kit_diodes.DiodeError):
        kit_diodes.check(diodes, "Diode: 2\n", VALUES)


# the include in ngspice, on two kit diodes

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
STUB = """* kit diode changes on a stub
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{includes}
xup pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=30 perim=62
xdn 0 pad sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=124
{extra}
vdd vdd 0 1.8
vpad pad 0 0.9
.include {root}/benches/kit_diodes.inc
.control
showmod d.xdn.dsky130_fd_pr__diode_pw2nd_05v5 : rs php
op
echo "pad_a = $&i(vpad)"
.endc
.end
"""
MODELS = ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_diodes.spice", "corners/tt.spice")


def simulate(folder, root, extra=""):
    includes = "\n".join(f".include {KIT / name}" for name in MODELS)
    (folder / "stub.sp").write_text(STUB.format(includes=includes, extra=extra, root=root))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "stub.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, ROOT=str(root)))
    return done.returncode, done.stdout + done.stderr


def test_include_alters_both_diodes(tmp_path):
    status, log = simulate(tmp_path, ROOT)
    assert status == 0, log
    assert "kit diodes altered: 2 of 2" in log
    assert re.search(r"model\s+xdn:ndiode\s+rs\s+0\s+php\s+10\s", log), log
    assert "pad_a = " in log


def test_include_stops_on_a_kit_diode_it_does_not_change(tmp_path):
    extra = "xlvt pad vdd sky130_fd_pr__diode_pd2nw_05v5_lvt area=30 perim=62"
    status, log = simulate(tmp_path, ROOT, extra)
    assert status != 0, log
    assert "2 kit diodes altered of 3 simulated" in log
    assert "pad_a = " not in log


def test_include_stops_with_one_diode_left_out(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "benches", copy / "benches")
    patch = ROOT / "tests" / "faults" / "kit_diode_left_out.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    run = tmp_path / "run"
    run.mkdir()
    status, log = simulate(run, copy)
    assert status != 0, log
    assert "1 kit diodes altered of 2 simulated" in log
    assert "pad_a = " not in log
