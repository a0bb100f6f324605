# ----------------------------------------------------------------------------
# test_draw_macro.py    the macro's netlist reading and wire guard
# ----------------------------------------------------------------------------

import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# Each case draws one wire into a fresh macro and reports what the guard
# said. The core's out bus is rf_out at x 108.1..128.8, y 88.6..90.6.
PROBE = r"""
import json, sys
sys.path.insert(0, "layout")
import draw_macro as dm
found = {}
for name, net, metal, box in [
        ("own_port", "rf_out", "Metal2", (110.0, 88.8, 112.0, 90.4)),
        ("foreign_port", "g1", "Metal2", (110.0, 88.8, 112.0, 90.4)),
        ("near_foreign", "g1", "Metal2", (110.0, 90.75, 112.0, 91.5)),
        ("clear_space", "g1", "Metal2", (200.0, 145.0, 201.0, 146.0))]:
    macro = dm.Macro(dm.Sheet(), dm.PLACES)
    macro.wire(net, metal, *box, name)
    found[name] = macro.errors
macro = dm.Macro(dm.Sheet(), dm.PLACES)
macro.wire("vcasc", "Metal4", 200.0, 145.0, 210.0, 145.6, "first")
macro.wire("vsteer", "Metal4", 205.0, 145.0, 206.0, 150.0, "second")
found["two_nets"] = macro.errors
found["nets"] = {key: nets for key, (instance, block, nets) in dm.instances().items()}
print(json.dumps(found))
"""


@pytest.fixture(scope="module")
def guard():
    done = subprocess.run([PYTHON_EXE, "-c", PROBE], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout.strip().splitlines()[-1])


def test_wire_on_its_own_port_passes(guard):
    assert guard["own_port"] == []


@pytest.mark.parametrize("case", ["foreign_port", "near_foreign"])
def test_wire_on_or_beside_another_net_is_refused(guard, case):
    assert len(guard[case]) == 1 and "meets a block" in guard[case][0]


def test_wire_in_clear_space_passes(guard):
    assert guard["clear_space"] == []


def test_two_nets_crossing_on_one_metal_are_refused(guard):
    assert len(guard["two_nets"]) == 1 and "vsteer on Metal4 meets vcasc" in guard["two_nets"][0]


def test_block_ports_map_to_the_schematic_nets(guard):
    nets = guard["nets"]
    assert nets["lna_core"]["out"] == "rf_out"
    assert nets["bias_replica"]["ibias"] == "ibias_core"
    assert nets["comparator"]["inp"] == "det_p" and nets["comparator"]["inn"] == "det_n"
    assert nets["xesd_in"]["pad"] == "rf_in" and nets["xesd_test"]["pad"] == "test_rf"
    assert nets["xesd_in"]["vdd"] == "vdd" and nets["xesd_test"]["vss"] == "vss"
    assert len(nets) == 10


def test_missing_instance_fails(tmp_path):
    for leaf in (ROOT / "ip").glob("*.spice"):
        (tmp_path / leaf.name).write_text(leaf.read_text())
    schematic = tmp_path / "lna_macro.spice"
    schematic.write_text("\n".join(line for line in schematic.read_text().splitlines()
                                   if not line.startswith("xatt")))
    script = (f"import sys; sys.path.insert(0, 'layout'); import draw_macro as dm; "
              f"from pathlib import Path; dm.instances(Path({str(schematic)!r}))")
    done = subprocess.run([PYTHON_EXE, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0 and "no instance of ref_attenuator" in done.stderr
