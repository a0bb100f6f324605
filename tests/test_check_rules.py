# ----------------------------------------------------------------------------
# test_check_rules.py    known layouts through the own rule script
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "check_rules.py"


def draw(path, nplus_gap=15.0, wide_gap=0.25, run=5.0, wide=1.0):
    """An N+ area nplus_gap um from a substrate tie, and a Metal2 line of
    width wide beside a 0.2 um neighbour wide_gap um away over run um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    box((1, 0), 0, 0, 1, 1)                          # tie
    box((14, 0), -0.1, -0.1, 1.1, 1.1)
    box((6, 0), 0.42, 0.42, 0.58, 0.58)
    box((1, 0), 1 + nplus_gap, 0, 3 + nplus_gap, 2)  # N+ area
    box((10, 0), 0, 10, wide, 10 + run)              # wide line and neighbour
    box((10, 0), wide + wide_gap, 10, wide + wide_gap + 0.2, 10 + run)
    layout.write(str(path))
    return path


def run_script(*paths):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout


def test_clean_layout_passes(tmp_path):
    code, out = run_script(draw(tmp_path / "clean.gds"))
    assert code == 0, out
    assert "probe LU.b: clean" in out and "probe M2.e: clean" in out


def test_far_nplus_is_flagged(tmp_path):
    code, out = run_script(draw(tmp_path / "far.gds", nplus_gap=25.0))
    assert code == 1
    assert "probe LU.b: 1 violation" in out and "probe M2.e: clean" in out


def test_close_wide_line_is_flagged(tmp_path):
    code, out = run_script(draw(tmp_path / "close.gds", wide_gap=0.21))
    assert code == 1
    assert "probe M2.e: 1 violation" in out and "probe LU.b: clean" in out


@pytest.mark.parametrize("options", [{"wide": 0.2, "wide_gap": 0.21}, {"wide_gap": 0.21, "run": 0.8}])
def test_narrow_line_or_short_run_passes(tmp_path, options):
    code, out = run_script(draw(tmp_path / "narrow.gds", **options))
    assert code == 0, out


def test_both_faults_in_either_file_order(tmp_path):
    far = draw(tmp_path / "far.gds", nplus_gap=25.0)
    close = draw(tmp_path / "close.gds", wide_gap=0.21)
    for order in ((far, close), (close, far)):
        code, out = run_script(*order)
        assert code == 1
        assert out.count("violation") == 2


def test_missing_or_garbled_layout_fails(tmp_path):
    assert run_script(tmp_path / "none.gds")[0] == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert run_script(garbled)[0] == 2
    assert run_script()[0] == 2
