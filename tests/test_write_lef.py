# ----------------------------------------------------------------------------
# test_write_lef.py    a tiny drawn layout through the LEF abstract script
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "write_lef.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

M1, M2, M3, TEXT = 8, 10, 30, 25

# in um: the labelled pins, with the layer the LEF must name
PIN_A = ("Metal1", (0.0, 0.0, 2.0, 1.0))
PIN_A2 = ("Metal1", (0.0, 3.0, 2.0, 4.0))
PIN_VDD = ("Metal2", (3.0, 0.0, 3.1, 5.0))        # narrow, between two close neighbours
PIN_B = ("Metal2", (10.0, 10.0, 11.005, 11.0))    # drawn in a subcell placed at 10 10
LOOSE = [("Metal1", (5.0, 0.0, 6.0, 1.0)),       # unlabelled metal
         ("Metal2", (2.7, 0.0, 2.8, 5.0)),       # 0.2 um left of vdd
         ("Metal2", (3.3, 0.0, 3.4, 5.0)),       # 0.2 um right of vdd
         ("Metal3", (10.2, 10.2, 10.8, 10.8))]   # in the subcell


def draw(path, labels=None, extra_label=None):
    """A top cell with two labelled Metal1 boxes (one pin, two labels), a
    labelled narrow Metal2 line between two unlabelled ones, an unlabelled
    Metal1 box, an Activ box that sets the lower left corner, and a subcell
    with a Metal2 box labelled from the top and an unlabelled Metal3 box."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    sub = layout.create_cell("tiny_sub")

    def box(cell, number, x1, y1, x2, y2):
        cell.shapes(layout.layer(number, 0)).insert(db.DBox(x1, y1, x2, y2))

    def label(number, text, x, y):
        top.shapes(layout.layer(number, TEXT)).insert(db.DText(text, x, y))

    box(top, M1, *PIN_A[1])
    box(top, M1, *PIN_A2[1])
    box(top, M2, *PIN_VDD[1])
    box(top, M1, *LOOSE[0][1])
    box(top, M2, *LOOSE[1][1])
    box(top, M2, *LOOSE[2][1])
    box(top, 1, -1.5, -2.25, 0.5, 0.5)                       # Activ
    box(sub, M2, 0.0, 0.0, 1.005, 1.0)
    box(sub, M3, 0.2, 0.2, 0.8, 0.8)
    top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(10.0, 10.0)))
    if labels is None:
        labels = [(M1, "a", 1.0, 0.5), (M1, "a", 2.0, 3.5), (M2, "vdd", 3.05, 4.0), (M2, "b", 10.5, 10.5)]
    for number, text, x, y in labels + ([extra_label] if extra_label else []):
        label(number, text, x, y)
    layout.write(str(path))
    return path


def run_script(gds, lef):
    return subprocess.run([PYTHON_EXE, str(SCRIPT), str(gds), str(lef)],
                          capture_output=True, text=True, timeout=120)


def parse(text):
    """{'size': (w, h), 'origin': (x, y), 'pins': {name: {'direction', 'use',
    'ports': [[(layer, rect), ...], ...]}}, 'obs': [(layer, rect), ...]}"""
    lef = {"pins": {}, "obs": []}
    shapes = None
    layer = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "SIZE":
            lef["size"] = (float(words[1]), float(words[3]))
        elif key == "ORIGIN":
            lef["origin"] = (float(words[1]), float(words[2]))
        elif key == "PIN":
            pin = lef["pins"][words[1]] = {"ports": []}
        elif key in ("DIRECTION", "USE"):
            pin[key.lower()] = words[1]
        elif key == "PORT":
            shapes = []
            pin["ports"].append(shapes)
        elif key == "OBS":
            shapes = lef["obs"]
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            shapes.append((layer, tuple(float(word) for word in words[1:5])))
        elif key == "POLYGON":
            raise AssertionError(f"a polygon where rectangles were expected: {line}")
    return lef


def region(shapes, layer):
    result = db.Region()
    for name, rect in shapes:
        if name == layer:
            result.insert(db.DBox(*rect).to_itype(0.001))
    return result.merged()


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    gds = draw(folder / "tiny.gds")
    done = run_script(gds, folder / "tiny.lef")
    assert done.returncode == 0, done.stderr
    text = (folder / "tiny.lef").read_text()
    return text, parse(text)


def test_header_names_script_and_gds(tiny):
    text, _ = tiny
    first = text.splitlines()[0]
    assert first.startswith("#") and "layout/write_lef.py" in first and "tiny.gds" in first
    assert "VERSION 5.8 ;" in text and "MACRO tiny" in text and "CLASS BLOCK ;" in text


def test_size_and_origin(tiny):
    _, lef = tiny
    width, height = lef["size"]
    assert width == pytest.approx(12.505, abs=0.001) and height == pytest.approx(13.25, abs=0.001)
    assert lef["origin"] == pytest.approx((1.5, 2.25), abs=0.001)


@pytest.mark.parametrize("name, direction, use, ports", [
    ("a", "INOUT", "SIGNAL", [PIN_A, PIN_A2]),
    ("vdd", "INOUT", "POWER", [PIN_VDD]),
    ("b", "INOUT", "SIGNAL", [PIN_B]),
])
def test_pins(tiny, name, direction, use, ports):
    _, lef = tiny
    pin = lef["pins"][name]
    assert (pin["direction"], pin["use"]) == (direction, use)
    def rounded(port):
        return [(layer, tuple(round(value, 3) for value in rect)) for layer, rect in port]

    assert sorted(rounded(port) for port in pin["ports"]) == sorted(rounded([port]) for port in ports)


def test_only_labels_make_pins(tiny):
    _, lef = tiny
    assert sorted(lef["pins"]) == ["a", "b", "vdd"]


@pytest.mark.parametrize("layer, rect", LOOSE)
def test_unlabelled_metal_is_under_obs(tiny, layer, rect):
    _, lef = tiny
    uncovered = region([(layer, rect)], layer) - region(lef["obs"], layer)
    assert uncovered.is_empty(), f"{layer} {rect} left uncovered: {uncovered}"


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_no_obs_over_a_pin_on_its_layer(tiny, layer):
    _, lef = tiny
    pins = [shape for pin in lef["pins"].values() for port in pin["ports"] for shape in port]
    assert not (region(pins, layer) & region(lef["obs"], layer)).area()
    assert not region(lef["obs"], layer).interacting(region(pins, layer)).count()


def test_obs_only_on_metals(tiny):
    _, lef = tiny
    assert {layer for layer, _ in lef["obs"]} == {"Metal1", "Metal2", "Metal3"}


def test_label_without_metal_fails(tmp_path):
    gds = draw(tmp_path / "open.gds", extra_label=(M3, "floating", 20.0, 20.0))
    (tmp_path / "open.lef").write_text("# an abstract of an older layout\n")
    done = run_script(gds, tmp_path / "open.lef")
    assert done.returncode != 0
    assert "floating" in done.stderr and "no Metal3" in done.stderr
    assert not (tmp_path / "open.lef").exists()


def test_two_names_on_one_piece_fail(tmp_path):
    gds = draw(tmp_path / "short.gds", extra_label=(M1, "other", 0.5, 0.5))
    done = run_script(gds, tmp_path / "short.lef")
    assert done.returncode != 0 and "other" in done.stderr


def test_no_labels_fails(tmp_path):
    gds = draw(tmp_path / "bare.gds", labels=[])
    done = run_script(gds, tmp_path / "bare.lef")
    assert done.returncode != 0 and "no port labels" in done.stderr


def test_missing_gds_fails(tmp_path):
    done = run_script(tmp_path / "none.gds", tmp_path / "none.lef")
    assert done.returncode != 0 and "none.gds" in done.stderr
    assert not (tmp_path / "none.lef").exists()


def test_unreadable_gds_fails(tmp_path):
    (tmp_path / "junk.gds").write_bytes(b"not a layout at all")
    done = run_script(tmp_path / "junk.gds", tmp_path / "junk.lef")
    assert done.returncode != 0 and "junk.gds" in done.stderr


def test_pin_shape_at_the_edge_is_the_port(tmp_path):
    """A label on a pin shape (datatype 2) at the end of a longer wire: the
    port is the pin shape alone, and the rest of the wire goes under OBS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("edge")
    top.shapes(layout.layer(M2, 0)).insert(db.DBox(20.0, 0.0, 30.0, 1.0))
    top.shapes(layout.layer(M2, 2)).insert(db.DBox(29.0, 0.0, 30.0, 1.0))
    top.shapes(layout.layer(M2, TEXT)).insert(db.DText("rf_out", 29.5, 0.5))
    gds = tmp_path / "edge.gds"
    layout.write(str(gds))
    done = run_script(gds, tmp_path / "edge.lef")
    assert done.returncode == 0, done.stderr
    lef = parse((tmp_path / "edge.lef").read_text())
    pin = lef["pins"]["rf_out"]
    assert (pin["direction"], pin["use"]) == ("OUTPUT", "ANALOG")
    assert pin["ports"] == [[("Metal2", (29.0, 0.0, 30.0, 1.0))]]
    wire = region([("Metal2", (20.0, 0.0, 29.0, 1.0))], "Metal2")
    assert (wire - region(lef["obs"], "Metal2")).is_empty()
    assert (region(lef["obs"], "Metal2") & region(pin["ports"][0], "Metal2")).is_empty()
