# ----------------------------------------------------------------------------
# test_pin_table.py    tests of the block pin table
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import pin_table  # noqa: E402

SCRIPT = Path(pin_table.__file__)

LEF = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO tiny
  FOREIGN tiny 0 0 ;
  CLASS BLOCK ;
  SIZE 40 BY 20 ;
  PIN ready
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 4.9 0.72 5.1 ;
    END
  END ready
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  39.28 15.9 40 16.1 ;
    END
  END clk
  PIN start
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        POLYGON  29.9 19.28 30.1 19.28 30.1 20 29.9 20 ;
    END
  END start
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT  4 2 6 18 ;
      LAYER TopMetal2 ;
        RECT  4 2 36 4 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
     RECT  0 0 40 20 ;
  END
END tiny
END LIBRARY
"""

NO_GEOMETRY = LEF.replace("""    PORT
      LAYER Metal3 ;
        RECT  39.28 15.9 40 16.1 ;
    END
""", "")


def pins_by_name(text):
    return {pin["name"]: pin for pin in pin_table.block(text)["pins"]}


# ---------------------------------------------------------------- known block
def test_size_of_the_block():
    found = pin_table.block(LEF)
    assert (found["name"], found["width"], found["height"]) == ("tiny", 40.0, 20.0)


@pytest.mark.parametrize("name, direction, layers, side, x, y", [
    ("ready", "output", ["Metal3"], "west", 0.36, 5.0),
    ("clk", "input", ["Metal3"], "east", 39.64, 16.0),
    ("start", "input", ["Metal2"], "north", 30.0, 19.64),
    ("VDD", "inout", ["TopMetal1", "TopMetal2"], "inside", 20.0, 10.0),
])
def test_pins_of_the_block(name, direction, layers, side, x, y):
    pin = pins_by_name(LEF)[name]
    assert (pin["direction"], pin["layers"], pin["side"]) == (direction, layers, side)
    assert (pin["x"], pin["y"]) == pytest.approx((x, y), abs=1e-9)


def test_power_pin_spans_its_shapes():
    pin = pins_by_name(LEF)["VDD"]
    assert (pin["width"], pin["height"]) == pytest.approx((32.0, 16.0), abs=1e-9)


def test_obstruction_is_no_pin():
    assert set(pins_by_name(LEF)) == {"ready", "clk", "start", "VDD"}


def test_table_printed_by_side(tmp_path):
    lef = tmp_path / "tiny.lef"
    lef.write_text(LEF)
    done = subprocess.run([sys.executable, str(SCRIPT), str(lef)], capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "tiny  40.000 x 20.000 um"
    rows = [line.split() for line in lines if line.split()[:1] in (["ready"], ["clk"], ["start"], ["VDD"])]
    assert [row[0] for row in rows] == ["ready", "clk", "start", "VDD"]
    assert rows[1][:6] == ["clk", "input", "Metal3", "east", "39.640", "16.000"]


# ---------------------------------------------------------------- bad input
def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.lef")],
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "none.lef is missing" in done.stderr


def test_pin_without_geometry_fails(tmp_path):
    with pytest.raises(pin_table.PinError, match="pin clk has no geometry"):
        pin_table.block(NO_GEOMETRY)
    lef = tmp_path / "tiny.lef"
    lef.write_text(NO_GEOMETRY)
    done = subprocess.run([sys.executable, str(SCRIPT), str(lef)], capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("text, message", [
    (LEF.replace("RECT  0 4.9 0.72 5.1 ;", "RECT  0 4.9 0.72 ;"), "unreadable rectangle"),
    (LEF[:LEF.index("5.1 ;") + 3], "no ';'"),
    (LEF.replace("  SIZE 40 BY 20 ;\n", ""), "no SIZE"),
    (LEF.replace("SIZE 40 BY 20", "SIZE 20 BY 40"), "pin clk reaches outside"),
    (LEF.replace("END tiny\n", ""), "has no END"),
    (LEF.replace("MACRO tiny", "MACRO other").replace("END tiny", "END other") + LEF, "2 macros"),
    ("", "0 macros"),
    (LEF.replace("    DIRECTION OUTPUT ;\n", ""), "pin ready has no direction"),
    (LEF.replace("FOREIGN tiny 0 0 ;", "FOREIGN tiny 0 0 ;\n  ORIGIN 1 0 ;"), "origin"),
])
def test_garbled_lef_fails(text, message):
    with pytest.raises(pin_table.PinError, match=message):
        pin_table.block(text)
