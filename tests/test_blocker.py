# ----------------------------------------------------------------------------
# test_blocker.py    known-answer tests of the blocker desensitisation
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import post  # noqa: E402
from test_iip3 import available_amplitude, write_wave  # noqa: E402

START, STOP = post.BLOCKER_WINDOW
STEP = 5e-12


# ---------------------------------------------------------------- level
def test_desense_level_known_answer():
    level = post.desense_level([-40, -30, -20, -10], [20.0, 19.9, 19.5, 18.5])
    assert level == pytest.approx(-15.0, abs=1e-9)


def test_desense_level_takes_the_first_crossing():
    level = post.desense_level([-40, -30, -20, -10, 0], [20.0, 19.9, 18.0, 19.5, 17.0])
    assert level == pytest.approx(-30 + 10 * 0.9 / 1.9, abs=1e-9)


@pytest.mark.parametrize("levels, gains", [
    ([-40, -20, -30, -10], [20.0, 19.9, 19.5, 18.5]),      # levels out of order
    ([-40, -30, -20], [20.0, 19.9, 19.5]),                 # never 1 dB down
    ([-40, -30, -20], [20.0, 18.5, 17.0]),                 # down at the second level
    ([-40], [20.0]),
    ([-40, -30], [20.0]),
])
def test_desense_level_refuses(levels, gains):
    with pytest.raises(ValueError):
        post.desense_level(levels, gains)


# ---------------------------------------------------------------- bench folder
def write_run(folder, wanted_dbm, levels, gains_db, blocker_out=0.3):
    log = [f"wanted_level_dbm = {wanted_dbm}"]
    time = np.linspace(START, STOP, round((STOP - START) / STEP) + 1)
    for index, (level, gain) in enumerate(zip(levels, gains_db)):
        wanted = available_amplitude(wanted_dbm) * 10 ** (gain / 20)
        signal = (1.1 + wanted * np.sin(2 * np.pi * post.F0 * time + 0.4)
                  + blocker_out * np.cos(2 * np.pi * post.BLOCKER * time))
        write_wave(folder / f"blocker{index}.raw", time, signal)
        log.append(f"blocker_dbm_{index} = {level}")
    (folder / "run.log").write_text("\n".join(log) + "\n")


def test_blocker_bench_known_answer(tmp_path):
    write_run(tmp_path, -50.0, [-40, -30, -20, -10], [20.0, 19.9, 19.5, 18.5])
    found = post.blocker(tmp_path)
    assert found["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert found["desense_dbm"] == pytest.approx(-15.0, abs=0.05)
    assert found["drop_at_top_db"] == pytest.approx(1.5, abs=0.01)


def test_blocker_bench_wrong_wanted_level_moves_the_gain(tmp_path):
    write_run(tmp_path, -50.0, [-40, -30, -20, -10], [20.0, 19.9, 19.5, 18.5])
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("= -50.0", "= -44.0"))
    assert post.blocker(tmp_path)["gain_db"] == pytest.approx(14.0, abs=0.01)


def test_blocker_bench_missing_run_fails(tmp_path):
    write_run(tmp_path, -50.0, [-40, -30, -20, -10], [20.0, 19.9, 19.5, 18.5])
    (tmp_path / "blocker2.raw").unlink()
    with pytest.raises((ValueError, OSError)):
        post.blocker(tmp_path)


def test_blocker_bench_garbled_log_fails(tmp_path):
    write_run(tmp_path, -50.0, [-40, -30, -20, -10], [20.0, 19.9, 19.5, 18.5])
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("blocker_dbm_1", "blocker_dbm_7"))
    with pytest.raises(ValueError):
        post.blocker(tmp_path)
    log.write_text("nothing here\n")
    with pytest.raises(ValueError):
        post.blocker(tmp_path)


def test_blocker_window_holds_whole_cycles():
    for frequency in (post.F0, post.BLOCKER):
        cycles = frequency * (STOP - START)
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert math.isclose(STOP - START, 3 / 45e6)
