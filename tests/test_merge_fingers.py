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
