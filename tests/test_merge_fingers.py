# ----------------------------------------------------------------------------
# test_merge_fingers.py    tests of the extracted finger merge
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

SCHEMATIC = """* pair
.subckt pair d g s vss
xm1   d  g  s  vss  sg13_lv_nmos  w=8u l=0.13u ng=2
+     as=1p ad=1p ps=1u pd=1u rfmode=1
.ends pair
"""

EXTRACTED = """* pair, extracted by Magic
.subckt pair d g s vss
X0 d g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X3 vss g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
Cw0 d g 1.0481e-16
Cw1 d vss 2.6383e-16
.ends pair
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.lower().startswith("x")}


def parameters(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_fingers_merge_with_areas_by_node():
    merged = merge_fingers.merge(SCHEMATIC, EXTRACTED)
    params = parameters(devices(merged)["xm1"])
    assert devices(merged)["xm1"].split()[1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(8e-6)
    assert params["ng"] == "2"
    assert float(params["as"]) == pytest.approx(2.72e-12)
    assert float(params["ad"]) == pytest.approx(1.52e-12)
    assert float(params["ps"]) == pytest.approx(17.36e-6)
    assert float(params["pd"]) == pytest.approx(8.76e-6)
    assert params["rfmode"] == "1"


def test_layout_flag_survives_the_merge():
    params = parameters(devices(merge_fingers.merge(SCHEMATIC, EXTRACTED))["xm1"])
    assert params["pre_layout"] == "0"
    unflagged = EXTRACTED.replace(" pre_layout=0", "")
    assert "pre_layout" not in parameters(devices(merge_fingers.merge(SCHEMATIC, unflagged))["xm1"])


@pytest.mark.parametrize("first, second", [("pre_layout=0", "pre_layout=1"), ("pre_layout=1", "pre_layout=0"),
                                           ("pre_layout=0", "")])
def test_fingers_with_different_flags_fail(first, second):
    edited = EXTRACTED.replace("w=4u l=0.13u pre_layout=0\nX1", f"w=4u l=0.13u {first}\nX1")
    edited = edited.replace("as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0", f"as=0.76p ps=4.38u w=4u l=0.13u {second}")
    with pytest.raises(ValueError, match="xm1: fingers disagree on pre_layout"):
        merge_fingers.merge(SCHEMATIC, edited)


def test_extraction_against_schematic_parameter_fails():
    edited = EXTRACTED.replace("pre_layout=0", "pre_layout=0 rfmode=0")
    with pytest.raises(ValueError, match="rfmode=0 against 1"):
        merge_fingers.merge(SCHEMATIC, edited)


def test_finger_multiplier_fails():
    edited = EXTRACTED.replace("w=4u l=0.13u pre_layout=0\nX1", "w=4u l=0.13u pre_layout=0 m=2\nX1")
    with pytest.raises(ValueError, match="m= cannot be merged"):
        merge_fingers.merge(SCHEMATIC, edited)


def test_capacitors_and_shorted_dummy_kept():
    merged = merge_fingers.merge(SCHEMATIC, EXTRACTED)
    assert "Cw0 d g 1.0481e-16" in merged and "Cw1 d vss 2.6383e-16" in merged
    assert devices(merged)["X3"].split()[1:5] == ["vss", "g", "vss", "vss"]
    assert "X0" not in devices(merged) and "X1" not in devices(merged)


def test_dummy_on_one_net_left_out_and_counted():
    merged = merge_fingers.merge(SCHEMATIC, EXTRACTED)
    assert "X2" not in devices(merged)
    assert merge_fingers.inert_count(EXTRACTED) == 1
    bulk_apart = EXTRACTED.replace("X2 vss vss vss vss", "X2 vss vss vss d")
    assert "X2" in devices(merge_fingers.merge(SCHEMATIC, bulk_apart))
    assert merge_fingers.inert_count(bulk_apart) == 0


def test_parallel_schematic_devices_split_the_fingers():
    schematic = """.subckt tails t b vdd
xt1 t b vdd vdd sg13_lv_pmos w=1u l=8u ng=2
xt2 t b vdd vdd sg13_lv_pmos w=1u l=8u ng=2
.ends tails
"""
    extracted = ".subckt tails t b vdd\n" + "\n".join(
        f"X{index} t b vdd vdd sg13_lv_pmos ad=0.1p as=0.2p pd=1u ps=2u w=0.5u l=8u" for index in range(4)) + "\n.ends tails\n"
    merged = devices(merge_fingers.merge(schematic, extracted))
    assert set(merged) == {"xt1", "xt2"}
    for line in merged.values():
        assert float(parameters(line)["w"]) == pytest.approx(1e-6)
        assert float(parameters(line)["ad"]) == pytest.approx(0.2e-12)


@pytest.mark.parametrize("edit, message", [
    (("w=4u l=0.13u pre_layout=0\nX1", "w=3u l=0.13u pre_layout=0\nX1"), "width"),
    (("X2 vss vss vss vss", "X2 d vss g vss"), "no schematic counterpart"),
    (("ad=0.76p", "ad=0.76q"), "SPICE number"),
    ((".subckt pair d g s vss", ".subckt pair d g s"), "does not fit"),
])
def test_garbled_extraction_fails(edit, message):
    with pytest.raises(ValueError, match=message):
        merge_fingers.merge(SCHEMATIC, EXTRACTED.replace(*edit))


def test_missing_fingers_fail():
    short = EXTRACTED.replace("X1 s g d vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0\n", "")
    with pytest.raises(ValueError, match="too few"):
        merge_fingers.merge(SCHEMATIC, short)


def test_leftover_fingers_fail():
    extra = EXTRACTED.replace("X2 vss", "X3 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=4u l=0.13u\nX2 vss")
    with pytest.raises(ValueError, match="left over"):
        merge_fingers.merge(SCHEMATIC, extra)


# ---------------------------------------------------------------- hierarchical schematic
LEAF = """* leaf, one stage
.subckt leaf a b vss
xm1   a  b  n  vss  sg13_lv_nmos  w=4u l=0.13u ng=2
+     as=1p ad=1p ps=1u pd=1u
xm2   n  b  vss vss sg13_lv_nmos  w=1u l=0.13u ng=1
xr1   n  vss vss  rhigh  w=0.5u l=80u
.ends leaf
"""

TOP = """* top, two stages in a row
.subckt top in out vss
x1  in  mid vss  leaf
x2  mid out vss  leaf
.ends top
"""

FLAT = """* top, extracted by Magic
.subckt top in out vss
X0 in mid x1_n vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=5u w=2u l=0.13u pre_layout=0
X1 x1_n mid in vss sg13_lv_nmos ad=0.8p pd=5u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 x1_n mid vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X3 mid out x2_n vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 x2_n out mid vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X5 x2_n out vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X6 vss x1_n vss rhigh l=80u w=0.5u b=0
X7 vss x2_n vss rhigh l=80u w=0.5u b=0
Cw0 mid x1_n 1.2e-16
.ends top
"""


def write_pair(folder, leaf=LEAF):
    (folder / "top.spice").write_text(TOP)
    if leaf is not None:
        (folder / "leaf.spice").write_text(leaf)
    (folder / "flat.spice").write_text(FLAT)


def test_hierarchical_schematic_merges_on_flat_names(tmp_path):
    write_pair(tmp_path)
    merge_fingers.main([str(tmp_path / "top.spice"), str(tmp_path / "flat.spice"), str(tmp_path / "merged.spice")])
    merged = devices((tmp_path / "merged.spice").read_text())
    assert {"x1_xm1", "x1_xm2", "x2_xm1", "x2_xm2", "X6", "X7"} == set(merged)
    assert merged["x1_xm1"].split()[1:6] == ["in", "mid", "x1_n", "vss", "sg13_lv_nmos"]
    assert merged["x2_xm2"].split()[1:5] == ["x2_n", "out", "vss", "vss"]
    params = parameters(merged["x1_xm1"])
    assert float(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    assert float(params["as"]) == pytest.approx(1.6e-12)
    assert float(params["ad"]) == pytest.approx(1.0e-12)
    assert float(params["ps"]) == pytest.approx(10e-6)
    assert float(params["pd"]) == pytest.approx(6e-6)
    assert params["pre_layout"] == "0"
    assert "Cw0 mid x1_n 1.2e-16" in (tmp_path / "merged.spice").read_text()


def test_flattening_names_nets_levels_down(tmp_path):
    write_pair(tmp_path)
    (tmp_path / "outer.spice").write_text(".subckt outer p q vss\nxa p q vss top\n.ends outer\n")
    lines = merge_fingers.flatten(["xb u v g outer"], tmp_path)
    assert "xb_xa_x1_xm1 u xb_xa_mid xb_xa_x1_n g sg13_lv_nmos w=4u l=0.13u ng=2 as=1p ad=1p ps=1u pd=1u" in lines
    assert "xb_xa_x2_xr1 xb_xa_x2_n g g rhigh w=0.5u l=80u" in lines


@pytest.mark.parametrize("leaf, edit, message", [
    (None, None, "no leaf.spice next to the schematic"),
    (LEAF.replace(".subckt leaf a b vss", ".subckt leaf a b"), None, "does not fit"),
    (LEAF, ("x2  mid out vss  leaf", "x2  mid out vss  leaf gain=2"), "parameters on a subcircuit instance"),
    (LEAF.replace("xr1   n  vss vss  rhigh  w=0.5u l=80u", "xr1   n  vss vss  leaf"), None, "leaf holds itself"),
])
def test_bad_hierarchy_fails(tmp_path, leaf, edit, message):
    write_pair(tmp_path, leaf)
    with pytest.raises(ValueError, match=message):
        merge_fingers.merge(TOP.replace(*edit) if edit else TOP, FLAT, tmp_path)


def test_missing_leaf_file_stops_the_command_line(tmp_path):
    write_pair(tmp_path, leaf=None)
    with pytest.raises(SystemExit, match="no leaf.spice"):
        merge_fingers.main([str(tmp_path / "top.spice"), str(tmp_path / "flat.spice"), str(tmp_path / "merged.spice")])
    assert not (tmp_path / "merged.spice").exists()


@pytest.mark.parametrize("flat_name", ["n", "x1/n", "x2_n", "xm1_n"])
def test_flattened_net_missing_from_the_extraction_fails(tmp_path, flat_name):
    write_pair(tmp_path)
    edited = FLAT.replace("x1_n", flat_name)
    with pytest.raises(ValueError, match="no schematic counterpart|too few"):
        merge_fingers.merge(TOP, edited, tmp_path)
