# ----------------------------------------------------------------------------
# test_iip3.py    known-answer tests of the two-tone intercept
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402

F_LOW, F_HIGH = post.TONES
START, STOP = post.TWO_TONE_WINDOW
STEP = 5e-12


# ============================================================================
# Helpers
# ============================================================================

def window_time(start=START, stop=STOP):
    return start + np.arange(round((stop - start) / STEP) + 1) * STEP


def available_amplitude(pin_dbm):
    return math.sqrt(2 * post.SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10))


def cubic_output(time, pin_dbm, a1, a3):
    """y = a1 x + a3 x^3 of two equal tones, x in available volts."""
    amplitude = available_amplitude(pin_dbm)
    x = amplitude * (np.cos(2 * np.pi * F_LOW * time + 0.3) + np.cos(2 * np.pi * F_HIGH * time - 1.1))
    return 0.9 + a1 * x + a3 * x ** 3


def cubic_intercept_dbm(a1, a3):
    """Closed form, an intercept amplitude of sqrt(4/3 |a1/a3|) available."""
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (2 * post.SOURCE_OHMS) / 1e-3)


def line_output(time, tone, im3_low, im3_high):
    return (0.9 + tone * np.cos(2 * np.pi * F_LOW * time) + tone * np.sin(2 * np.pi * F_HIGH * time)
            + im3_low * np.cos(2 * np.pi * (2 * F_LOW - F_HIGH) * time + 0.5)
            + im3_high * np.cos(2 * np.pi * (2 * F_HIGH - F_LOW) * time - 0.5))


def write_wave(path, time, signal, name="v(rf_out)"):
    lines = ["Title: two-tone", "Date: none", "Plotname: Transient Analysis (linearized)", "Flags: real",
             "No. Variables: 2", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime", f"\t1\t{name}\tvoltage", "Values:"]
    for index, (point, value) in enumerate(zip(time, signal)):
        lines += [f" {index}\t{point:.15e}", f"\t{value:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")


LEVELS = (-40.0, -35.0)


def write_log(folder, levels=LEVELS):
    folder.joinpath("run.log").write_text(
        "Circuit: iip3\n" + "".join(f"{name} = {value:.9e}\n" for (_, name), value in zip(post.TWO_TONE_RUNS, levels)))


def write_levels(folder, a1=10.0, a3=-40.0, levels=LEVELS, printed=None):
    time = window_time()
    for (name, _), pin_dbm in zip(post.TWO_TONE_RUNS, levels):
        write_wave(folder / name, time, cubic_output(time, pin_dbm, a1, a3))
    write_log(folder, printed or levels)


# ============================================================================
# Known answers
# ============================================================================

@pytest.mark.parametrize("a1, a3", [(10.0, -40.0), (10.0, 40.0), (3.0, -20.0)])
def test_cubic_intercept(a1, a3):
    time = window_time()
    found = post.two_tone(time, cubic_output(time, -35.0, a1, a3))
    assert post.intercept_dbm(-35.0, found) == pytest.approx(cubic_intercept_dbm(a1, a3), abs=0.02)


def test_cubic_intercept_on_uneven_grid():
    generator = np.random.default_rng(3)
    time = np.concatenate(([0.0], np.cumsum(generator.uniform(2e-12, 6e-12, 40000))))
    time = np.append(time[time < 160e-9], 160e-9)
    found = post.two_tone(time, cubic_output(time, -35.0, 10.0, -40.0))
    assert post.intercept_dbm(-35.0, found) == pytest.approx(cubic_intercept_dbm(10.0, -40.0), abs=0.05)


@pytest.mark.parametrize("im3_low, im3_high", [(1e-4, 1e-5), (1e-5, 1e-4)])
def test_larger_product_sets_intercept(im3_low, im3_high):
    time = window_time()
    found = post.two_tone(time, line_output(time, 0.05, im3_low, im3_high))
    assert found["im3_low"] == pytest.approx(im3_low, rel=1e-3)
    assert found["im3_high"] == pytest.approx(im3_high, rel=1e-3)

    # the 1e-4 V product is 54 dB under the tones
    expected = -35.0 + 20 * math.log10(0.05 / 1e-4) / 2
    assert post.intercept_dbm(-35.0, found) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("levels", [(-40.0, -35.0), (-25.0, -20.0), (-30.0, -28.0)])
def test_bench_figures(tmp_path, levels):
    write_levels(tmp_path, levels=levels)
    figures = post.iip3(tmp_path)
    assert figures["pin_dbm"] == levels[0]
    assert figures["iip3_dbm"] == pytest.approx(cubic_intercept_dbm(10.0, -40.0), abs=0.02)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    # each tone of a two-tone cubic is a1 A + 9/4 a3 A^3
    amplitude = available_amplitude(levels[0])
    assert figures["gain_db"] == pytest.approx(20 * math.log10(10.0 - 9 / 4 * 40.0 * amplitude ** 2), abs=0.005)


def test_bench_slope_of_fifth_order(tmp_path):
    time = window_time()
    for (name, _), pin_dbm in zip(post.TWO_TONE_RUNS, LEVELS):
        x = available_amplitude(pin_dbm) * (np.cos(2 * np.pi * F_LOW * time) + np.cos(2 * np.pi * F_HIGH * time))
        write_wave(tmp_path / name, time, 10.0 * x + 1e5 * x ** 5)
    write_log(tmp_path)
    assert post.iip3(tmp_path)["im3_slope"] == pytest.approx(5.0, abs=0.02)


# ============================================================================
# Refusals
# ============================================================================

def test_missing_file(tmp_path):
    write_levels(tmp_path)
    (tmp_path / "iip3_high.raw").unlink()
    with pytest.raises(ValueError):
        post.iip3(tmp_path)


def test_missing_vector(tmp_path):
    write_levels(tmp_path)
    time = window_time()
    write_wave(tmp_path / "iip3_low.raw", time, cubic_output(time, -35.0, 10.0, -40.0), name="v(out)")
    with pytest.raises(ValueError, match="rf_out"):
        post.iip3(tmp_path)


def test_truncated_file(tmp_path):
    write_levels(tmp_path)
    path = tmp_path / "iip3_low.raw"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-30]))
    with pytest.raises(ValueError, match="truncated"):
        post.iip3(tmp_path)


def test_short_run(tmp_path):
    time = window_time(stop=120e-9)
    for (name, _), pin_dbm in zip(post.TWO_TONE_RUNS, LEVELS):
        write_wave(tmp_path / name, time, cubic_output(time, pin_dbm, 10.0, -40.0))
    write_log(tmp_path)
    with pytest.raises(ValueError, match="cover"):
        post.iip3(tmp_path)


@pytest.mark.parametrize("window", [(50e-9, 145e-9), (50e-9, 50.2e-9)])
def test_window_of_broken_beats(window):
    time = window_time()
    with pytest.raises(ValueError, match="cycles"):
        post.two_tone(time, cubic_output(time, -35.0, 10.0, -40.0), window=window)


def test_linear_output_has_no_product():
    time = window_time()
    with pytest.raises(ValueError, match="products not found"):
        post.two_tone(time, cubic_output(time, -35.0, 10.0, 0.0))


def floor_line(time, amplitude):
    return amplitude * np.cos(2 * np.pi * (F_HIGH + 5 * (F_HIGH - F_LOW)) * time)


def test_product_under_the_floor():
    time = window_time()
    signal = line_output(time, 0.05, 1e-5, 1e-4) + floor_line(time, 2e-5)
    with pytest.raises(ValueError, match="products not found"):
        post.two_tone(time, signal)


def test_smaller_product_may_sit_on_the_floor():
    time = window_time()
    found = post.two_tone(time, line_output(time, 0.05, 1e-4, 0.0) + floor_line(time, 2e-6))
    expected = -35.0 + 20 * math.log10(0.05 / 1e-4) / 2
    assert post.intercept_dbm(-35.0, found) == pytest.approx(expected, abs=0.01)


def test_missing_tone():
    time = window_time()
    signal = line_output(time, 0.05, 1e-4, 1e-4) - 0.05 * np.sin(2 * np.pi * F_HIGH * time)
    with pytest.raises(ValueError, match="tone_high not found"):
        post.two_tone(time, signal)


def test_levels_disagree_with_deck(tmp_path):
    write_levels(tmp_path, levels=(-35.0, -35.0), printed=LEVELS)
    with pytest.raises(ValueError, match="rose"):
        post.iip3(tmp_path)


@pytest.mark.parametrize("printed", [(-35.0, -40.0), (-40.0, -40.0)])
def test_levels_that_do_not_rise(tmp_path, printed):
    write_levels(tmp_path, printed=printed)
    with pytest.raises(ValueError, match="do not rise"):
        post.iip3(tmp_path)


def test_missing_log(tmp_path):
    write_levels(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(ValueError, match="run.log is missing"):
        post.iip3(tmp_path)


def test_log_without_a_level(tmp_path):
    write_levels(tmp_path)
    (tmp_path / "run.log").write_text("pin_low_dbm = -4.0e+01\n")
    with pytest.raises(ValueError, match="pin_high_dbm"):
        post.iip3(tmp_path)


def test_garbled_level(tmp_path):
    write_levels(tmp_path)
    (tmp_path / "run.log").write_text("pin_low_dbm = -4.0e+01\npin_high_dbm = minus thirty\n")
    with pytest.raises(ValueError):
        post.iip3(tmp_path)


def test_command_fails_on_empty_folder(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "iip3", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "iip3_dbm" not in done.stdout
