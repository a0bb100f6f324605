# ----------------------------------------------------------------------------
# test_measure.py
# Known-answer tests for the bench measurement helpers
# ----------------------------------------------------------------------------

import functools
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lna_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_L1 = 1.57542e9

# The raw files are made by ngspice from the decks in cases/ once per session,
# so no waveform is kept in the repository.
@functools.lru_cache(maxsize=None)
def case_raw(name):
    folder = Path(tempfile.mkdtemp(prefix="raw_cases_"))
    deck = CASES / name.replace(".raw", ".sp")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    path = folder / name
    if done.returncode or not path.exists():
        raise RuntimeError(f"ngspice did not write {name}: {done.stdout[-500:]}")
    return path


# ============================================================================
# Helpers
# ============================================================================

def tee_s_matrix(freq, r1=20.0, c1=1e-12, r2=30.0, z0=50.0):
    """S-parameters of the RC tee from its chain matrix."""
    s11, s12, s21, s22 = [], [], [], []
    for f in freq:
        series1 = np.array([[1.0, r1], [0.0, 1.0]], dtype=complex)
        shunt = np.array([[1.0, 0.0], [2j * np.pi * f * c1, 1.0]])
        series2 = np.array([[1.0, r2], [0.0, 1.0]], dtype=complex)
        (a, b), (c, d) = series1 @ shunt @ series2
        denominator = a + b / z0 + c * z0 + d
        s11.append((a + b / z0 - c * z0 - d) / denominator)
        s12.append(2.0 * (a * d - b * c) / denominator)
        s21.append(2.0 / denominator)
        s22.append((-a + b / z0 - c * z0 + d) / denominator)
    return [np.array(values) for values in (s11, s12, s21, s22)]


def ramp_wave(time, edges, low=0.0, high=1.2, rise=0.2e-9):
    """Piecewise-linear logic wave, edges given as (center, level)."""
    points_t = [time[0]]
    points_v = [low]
    level = low
    for center, target in edges:
        points_t += [center - rise / 2, center + rise / 2]
        points_v += [level, high if target else low]
        level = points_v[-1]
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def uneven_grid(t_stop, step_low, step_high, seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(step_low, step_high, int(2 * t_stop / step_low))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < t_stop]
    return np.append(time, t_stop)


def garble(tmp_path, source, edit):
    lines = case_raw(source).read_text().splitlines(keepends=True)
    target = tmp_path / source
    target.write_text("".join(edit(lines)))
    return target


# ============================================================================
# read_raw
# ============================================================================

def test_read_raw_transient():
    vectors = measure.read_raw(case_raw("sine_rc.raw"))
    assert sorted(vectors) == ["time", "v(in)", "v(out)"]
    time = vectors["time"]
    assert time.dtype == float and len(time) == 108
    assert np.ptp(np.diff(time)) > 1e-11
    assert time[-1] == pytest.approx(2e-9)
    expected = 10e-3 * np.sin(2 * np.pi * 1.575e9 * time)
    assert np.max(np.abs(vectors["v(in)"] - expected)) < 1e-9
    assert np.max(np.abs(vectors["v(out)"])) < 10e-3


def test_read_raw_s_parameters():
    vectors = measure.read_raw(case_raw("sp_tee.raw"))
    for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2", "y_1_1", "z_2_2",
                 "v(mid)", "i(v1)", "v(v2#res)"):
        assert name in vectors
    freq = vectors["frequency"]
    assert freq.dtype == float
    assert np.allclose(freq, np.linspace(1e9, 2e9, 10), rtol=1e-12)
    assert vectors["s_2_1"].dtype == complex

    expected = tee_s_matrix(freq)
    for name, values in zip(("s_1_1", "s_1_2", "s_2_1", "s_2_2"), expected):
        assert np.max(np.abs(vectors[name] - values)) < 1e-9, name


def test_read_raw_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_raw(tmp_path / "absent.raw")


def test_read_raw_truncated(tmp_path):
    path = garble(tmp_path, "sine_rc.raw", lambda lines: lines[:-6])
    with pytest.raises(ValueError, match="truncated"):
        measure.read_raw(path)


def test_read_raw_cut_mid_value(tmp_path):
    path = garble(tmp_path, "sp_tee.raw",
                  lambda lines: lines[:-2] + [lines[-2].split(",")[0] + ","])
    with pytest.raises(ValueError):
        measure.read_raw(path)


@pytest.mark.parametrize("token", ["abc", "1.0e-3x", "1_0", "1.0,0.0"])
def test_read_raw_non_numeric(tmp_path, token):
    def edit(lines):
        index = next(i for i, line in enumerate(lines)
                     if line.startswith(" 5\t"))
        lines[index + 1] = f"\t{token}\n"
        return lines

    path = garble(tmp_path, "sine_rc.raw", edit)
    with pytest.raises(ValueError, match="non-numeric"):
        measure.read_raw(path)


def test_read_raw_unknown_header(tmp_path):
    path = garble(tmp_path, "sine_rc.raw",
                  lambda lines: lines[:4] + ["Sweep: temp\n"] + lines[4:])
    with pytest.raises(ValueError, match="unknown header"):
        measure.read_raw(path)


def test_read_raw_two_plots(tmp_path):
    path = garble(tmp_path, "sine_rc.raw", lambda lines: lines + lines)
    with pytest.raises(ValueError, match="several plots"):
        measure.read_raw(path)


def test_read_raw_binary(tmp_path):
    def edit(lines):
        index = lines.index("Values:\n")
        return lines[:index] + ["Binary:\n"]

    path = garble(tmp_path, "sine_rc.raw", edit)
    with pytest.raises(ValueError, match="binary"):
        measure.read_raw(path)


@pytest.mark.parametrize("points, message", [
    (109, "truncated"), (107, "beyond")])
def test_read_raw_point_count_mismatch(tmp_path, points, message):
    path = garble(tmp_path, "sine_rc.raw", lambda lines: [
        f"No. Points: {points}\n" if line.startswith("No. Points") else line
        for line in lines])
    with pytest.raises(ValueError, match=message):
        measure.read_raw(path)


def test_read_raw_point_index_out_of_step(tmp_path):
    path = garble(tmp_path, "sine_rc.raw", lambda lines: [
        line.replace(" 7\t", " 8\t", 1) if line.startswith(" 7\t") else line
        for line in lines])
    with pytest.raises(ValueError, match="index"):
        measure.read_raw(path)


# ============================================================================
# Stability
# ============================================================================

def test_rollett_hand_value():
    k, delta = measure.rollett([0.5], [0.1], [2j], [0.3 + 0.4j])
    assert k[0] == pytest.approx(1.30625, rel=1e-12)
    assert delta[0] == pytest.approx(0.15, rel=1e-12)


def test_rollett_of_tee_is_passive():
    s11, s12, s21, s22 = tee_s_matrix([1.575e9])
    k, delta = measure.rollett(s11, s12, s21, s22)
    assert k[0] > 1.0 and delta[0] < 1.0


def test_rollett_rejects_unilateral():
    with pytest.raises(ValueError):
        measure.rollett([0.5], [0.0], [2.0], [0.3])


def stability_case():
    freq = np.array([1.0e9, 1.5e9, 1.575e9, 1.6000000000000002e9, 2.0e9])
    s11 = np.array([0.9, 0.2, 0.7, 0.3, 0.9])
    s12 = np.array([0.5, 0.05, 0.02, 0.12, 0.5])
    s21 = np.full(5, 3.0 + 0j)
    s22 = np.array([0.3, 0.3, 0.6, 0.3, 0.3])
    return freq, s11, s12, s21, s22


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stability_both_orders(order):
    freq, s11, s12, s21, s22 = stability_case()
    k, delta = measure.rollett(s11, s12, s21, s22)
    assert np.argmin(k) in (0, 4) and np.argmax(delta) in (0, 4)

    arrays = [array[::order] for array in (freq, s11, s12, s21, s22)]
    k_min, delta_max = measure.worst_stability(*arrays, 1.5e9, 1.6e9)
    assert k_min == pytest.approx(k[3])
    assert delta_max == pytest.approx(delta[2])
    assert k_min < min(k[1], k[2]) and delta_max > max(delta[1], delta[3])


def test_worst_stability_empty_band():
    freq, s11, s12, s21, s22 = stability_case()
    with pytest.raises(ValueError):
        measure.worst_stability(freq, s11, s12, s21, s22, 1.1e9, 1.4e9)


def test_worst_stability_from_raw():
    vectors = measure.read_raw(case_raw("sp_tee.raw"))
    k_min, delta_max = measure.worst_stability(
        vectors["frequency"], vectors["s_1_1"], vectors["s_1_2"],
        vectors["s_2_1"], vectors["s_2_2"], 1.5e9, 1.7e9)
    s11, s12, s21, s22 = tee_s_matrix([1.555555555555556e9,
                                       1.666666666666667e9])
    k, delta = measure.rollett(s11, s12, s21, s22)
    assert k_min == pytest.approx(min(k), rel=1e-6)
    assert delta_max == pytest.approx(max(delta), rel=1e-6)


# ============================================================================
# Noise figure
# ============================================================================

def test_noise_figure_double_noise():
    gain = 5.0
    source = 4 * measure.BOLTZMANN * 290.0 * 50.0 * gain ** 2
    assert measure.noise_figure_db(source, gain) == pytest.approx(
        10 * math.log10(2.0), rel=1e-12)
    assert measure.noise_figure_db(3 * source, gain) == pytest.approx(
        10 * math.log10(4.0), rel=1e-12)


def test_noise_figure_noiseless_and_other_source():
    assert measure.noise_figure_db(0.0, 3.0) == 0.0
    onoise = 4 * measure.BOLTZMANN * 300.0 * 75.0 * 4.0 * 9.0
    assert measure.noise_figure_db(onoise, 2.0, rs=75.0, t0=300.0) == \
        pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("onoise, gain", [
    (-1e-18, 2.0), (1e-18, 0.0), (1e-18, -2.0), (math.nan, 2.0),
    (1e-18, math.inf)])
def test_noise_figure_rejects(onoise, gain):
    with pytest.raises(ValueError):
        measure.noise_figure_db(onoise, gain)


# ============================================================================
# Tone amplitude
# ============================================================================

def test_tone_amplitude_uneven_grid():
    time = uneven_grid(6e-9, 2e-12, 15e-12)
    signal = (0.3 + 10e-3 * np.sin(2 * np.pi * F_L1 * time + 0.7)
              + 3e-3 * np.sin(2 * np.pi * 2 * F_L1 * time))
    amplitude = measure.tone_amplitude(time, signal, F_L1, 1e-9, 6e-9)
    assert amplitude == pytest.approx(10e-3, rel=0.01)


def test_tone_amplitude_from_raw():
    vectors = measure.read_raw(case_raw("sine_rc.raw"))
    time = vectors["time"]
    v_in = measure.tone_amplitude(time, vectors["v(in)"], 1.575e9,
                                  0.6e-9, 2e-9)
    v_out = measure.tone_amplitude(time, vectors["v(out)"], 1.575e9,
                                   0.6e-9, 2e-9)
    low_pass = 1.0 / abs(1.0 + 2j * np.pi * 1.575e9 * 50.0 * 1e-12)
    assert v_in == pytest.approx(10e-3, rel=0.01)
    assert v_out == pytest.approx(10e-3 * low_pass, rel=0.01)


def test_tone_amplitude_window_too_short():
    time = np.linspace(0.0, 5e-9, 2001)
    signal = np.sin(2 * np.pi * F_L1 * time)
    with pytest.raises(ValueError, match="periods"):
        measure.tone_amplitude(time, signal, F_L1, 1e-9, 1e-9 + 1.9 / F_L1)


def test_tone_amplitude_window_not_covered():
    time = np.linspace(0.0, 5e-9, 2001)
    signal = np.sin(2 * np.pi * F_L1 * time)
    with pytest.raises(ValueError, match="cover"):
        measure.tone_amplitude(time, signal, F_L1, 2e-9, 6e-9)


# ============================================================================
# Envelope and settling
# ============================================================================

# A tone whose envelope follows 1 - k exp(-t / tau) from t0: within 0.5 dB
# of its final value after tau ln(k / (1 - 10^(-0.5/20))) when it rises
# (k > 0) and tau ln(-k / (10^(0.5/20) - 1)) when it falls (k < 0).
def stepped_tone(k, tau=100e-9, t0=20e-9, stop=800e-9, step=25e-12):
    time = np.arange(0.0, stop + step / 2, step)
    envelope = np.where(time < t0, 1.0 - k, 1.0 - k * np.exp(-(time - t0) / tau))
    return time, 0.4 + 5e-3 * envelope * np.sin(2 * np.pi * F_L1 * time + 0.3)


def settle_of(time, signal, t0=20e-9):
    ends, amplitude = measure.envelope(time, signal, F_L1, t0, 800e-9)
    return measure.settling_time(ends, amplitude, t0, (600e-9, 800e-9), 0.5, 0.1)


@pytest.mark.parametrize("k, expected", [
    (0.9, 100e-9 * math.log(0.9 / (1 - 10 ** (-0.5 / 20)))),     # rises, 276 ns
    (0.3, 100e-9 * math.log(0.3 / (1 - 10 ** (-0.5 / 20)))),     # rises, 166 ns
    (-0.9, 100e-9 * math.log(0.9 / (10 ** (0.5 / 20) - 1))),     # falls, 291 ns
])
def test_settling_time_known_answer(k, expected):
    # the final mean holds a trace of the step's tail, which may move the
    # crossing a little earlier; dating by the window's end makes it later
    settle, final = settle_of(*stepped_tone(k))
    window = 4 / F_L1
    assert 0.99 * expected <= settle <= expected + window + 1 / F_L1
    assert final == pytest.approx(5e-3, rel=0.01)


def test_settling_time_scales_with_tau():
    short, _ = settle_of(*stepped_tone(0.9, tau=50e-9))
    long, _ = settle_of(*stepped_tone(0.9, tau=100e-9))
    assert long == pytest.approx(2 * short, rel=0.03)


def test_settling_time_settled_from_the_start():
    settle, _ = settle_of(*stepped_tone(0.0))
    assert 0.0 <= settle <= 4 / F_L1 + 1 / F_L1


def test_envelope_follows_a_step():
    time, signal = stepped_tone(1.0, tau=20e-9)
    ends, amplitude = measure.envelope(time, signal, F_L1, 20e-9, 300e-9)
    assert amplitude[0] < 0.25 * amplitude[-1]
    assert amplitude[-1] == pytest.approx(5e-3, rel=0.01)
    assert np.all(np.diff(ends) == pytest.approx(1 / F_L1))


def test_settling_time_unsettled_run():
    time, signal = stepped_tone(0.9, tau=400e-9)
    with pytest.raises(ValueError, match="not settled"):
        settle_of(time, signal)


def test_settling_time_still_outside_at_the_end():
    ends = np.linspace(0.0, 1e-6, 101)
    amplitude = np.ones(101)
    amplitude[-1] = 2.0
    with pytest.raises(ValueError, match="not settled"):
        measure.settling_time(ends, amplitude, 0.0, (0.5e-6, 1e-6), 0.5, 0.1)


@pytest.mark.parametrize("amplitude, message", [
    ([1.0, 0.0, 1.0, 1.0], "not positive"),
    ([1.0, float("nan"), 1.0, 1.0], "finite"),
    ([1.0, 1.0, 1.0], "shape"),
])
def test_settling_time_garbled_input(amplitude, message):
    ends = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-7
    with pytest.raises(ValueError, match=message):
        measure.settling_time(ends, np.array(amplitude), 0.0, (2e-7, 4e-7), 0.5, 0.1)


def test_settling_time_empty_final_window():
    ends = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-7
    with pytest.raises(ValueError, match="fewer than two windows"):
        measure.settling_time(ends, np.ones(4), 0.0, (5e-7, 6e-7), 0.5, 0.1)


def test_envelope_too_short():
    time, signal = stepped_tone(0.0)
    with pytest.raises(ValueError, match="fewer than two windows"):
        measure.envelope(time, signal, F_L1, 100e-9, 100e-9 + 4 / F_L1)


# ============================================================================
# Crossings and cycle count
# ============================================================================

def test_first_crossing_interpolates():
    time = np.arange(0.0, 6.05e-9, 0.3e-9)
    signal = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9],
                       [0, 1, 1, 0, 0, 1])
    assert measure.first_crossing(time, signal, 0.25) == \
        pytest.approx(0.25e-9, abs=1e-18)
    assert measure.first_crossing(time, signal, 0.25, rising=False) == \
        pytest.approx(2.75e-9, abs=1e-18)
    assert measure.first_crossing(time, signal, 0.25, after=1e-9) == \
        pytest.approx(4.25e-9, abs=1e-18)
    with pytest.raises(ValueError):
        measure.first_crossing(time, signal, 0.25, after=4.5e-9)
    with pytest.raises(ValueError):
        measure.first_crossing(time, signal, 1.5)


def cycle_case():
    time = uneven_grid(60e-9, 20e-12, 80e-12)
    ns = 1e-9
    clock_edges = [(0.0, True)]
    for cycle in range(6):
        clock_edges += [((10 * cycle + 5) * ns, True),
                        ((10 * cycle + 10) * ns, False)]
    clk = ramp_wave(time, clock_edges[1:])
    clk[time < 0.1e-9] = 1.2
    start = ramp_wave(time, [(12 * ns, True)])
    done = ramp_wave(time, [(2 * ns, True), (4 * ns, False), (46 * ns, True)])
    return time, clk, start, done


def test_count_cycles_known_count():
    time, clk, start, done = cycle_case()
    assert measure.count_cycles(time, clk, start, done, 0.6) == 4

    # falling edges or an open end give another number
    assert measure.count_cycles(time, 1.2 - clk, start, done, 0.6) == 3
    early_done = ramp_wave(time, [(44.9e-9, True)])
    assert measure.count_cycles(time, clk, start, early_done, 0.6) == 3

    # an edge that coincides with done is counted
    aligned_done = ramp_wave(time, [(45 * 1e-9, True)])
    assert measure.count_cycles(time, clk, start, aligned_done, 0.6) == 4


def test_count_cycles_never_rises():
    time, clk, start, done = cycle_case()
    with pytest.raises(ValueError):
        measure.count_cycles(time, clk, np.zeros_like(time), done, 0.6)
    pulse_before_start = ramp_wave(time, [(2e-9, True), (4e-9, False)])
    with pytest.raises(ValueError):
        measure.count_cycles(time, clk, start, pulse_before_start, 0.6)
    with pytest.raises(ValueError):
        measure.count_cycles(time, clk, np.full_like(time, 1.2), done, 0.6)


def test_crossings_window():
    time, clk, _, _ = cycle_case()
    ns = 1e-9
    rising = measure.crossings(time, clk, 0.6, after=12 * ns, before=45 * ns)
    assert rising == pytest.approx(np.array([15, 25, 35, 45]) * ns, abs=1e-15)
    falling = measure.crossings(time, clk, 0.6, rising=False, after=12 * ns, before=45 * ns)
    assert falling == pytest.approx(np.array([20, 30, 40]) * ns, abs=1e-15)

    # after is open, before is closed
    assert measure.crossings(time, clk, 0.6, after=15 * ns, before=25 * ns) == \
        pytest.approx([25 * ns], abs=1e-15)
    assert measure.crossings(time, clk, 0.6, after=46 * ns, before=54 * ns).size == 0
    assert measure.crossings(time, clk, 0.6).size == 6


@pytest.mark.parametrize("after, before", [(20e-9, 10e-9), (math.nan, 10e-9), (0.0, math.nan)])
def test_crossings_bad_window(after, before):
    time, clk, _, _ = cycle_case()
    with pytest.raises(ValueError, match="window"):
        measure.crossings(time, clk, 0.6, after=after, before=before)


def test_crossings_garbled_input():
    time, clk, _, _ = cycle_case()
    clk[40] = math.nan
    with pytest.raises(ValueError):
        measure.crossings(time, clk, 0.6)
    time, clk, _, _ = cycle_case()
    with pytest.raises(ValueError):
        measure.crossings(time[::-1], clk, 0.6)
    with pytest.raises(ValueError):
        measure.crossings(time, clk[:-1], 0.6)


def test_level_at_known_levels():
    # whole seconds keep the value on threshold exact
    time = np.arange(31.0)
    ramp = np.interp(time, [0, 10, 20, 30], [0, 0, 1.0, 1.0])
    assert measure.level_at(time, ramp, 0.5, 14.9) == 0
    assert measure.level_at(time, ramp, 0.5, 15.0) == 1
    assert measure.level_at(time, ramp, 0.5, 15.1) == 1
    assert measure.level_at(time, ramp, 0.25, 13.0) == 1
    assert measure.level_at(time, ramp, 0.5, 7.6) == 0
    assert measure.level_at(time, 1.0 - ramp, 0.5, 15.1) == 0
    assert measure.level_at(time, ramp, 0.5, 0.0) == 0
    assert measure.level_at(time, ramp, 0.5, 30.0) == 1


@pytest.mark.parametrize("at", [-1e-12, 3.001e-9, math.nan, math.inf])
def test_level_at_outside(at):
    time = np.linspace(0.0, 3e-9, 31)
    with pytest.raises(ValueError):
        measure.level_at(time, np.zeros_like(time), 0.6, at)


def test_level_at_garbled_input():
    time = np.linspace(0.0, 3e-9, 31)
    signal = np.full_like(time, 1.2)
    signal[5] = math.nan
    with pytest.raises(ValueError):
        measure.level_at(time, signal, 0.6, 1e-9)
    with pytest.raises(ValueError):
        measure.level_at(time, signal[:-1], 0.6, 1e-9)
    with pytest.raises(ValueError):
        measure.level_at(time[::-1], np.full_like(time, 1.2), 0.6, 1e-9)
    with pytest.raises(ValueError):
        measure.level_at([], [], 0.6, 0.0)


# ============================================================================
# Threshold search
# ============================================================================

FLIP_POINTS = [(10.0, -2.0), (12.0, 1.0), (14.0, 3.0), (8.0, -5.0)]


@pytest.mark.parametrize("points", [FLIP_POINTS, FLIP_POINTS[::-1]])
def test_find_flip_both_orders(points):
    assert measure.find_flip(points) == pytest.approx(10.0 + 4.0 / 3.0)


@pytest.mark.parametrize("points", [
    [(0.0, -1.0), (4.0, 1.0), (5.0, 1.0), (5.5, -1.0)],
    [(5.5, -1.0), (5.0, 1.0), (4.0, 1.0), (0.0, -1.0)]])
def test_find_flip_tightest_bracket(points):
    assert measure.find_flip(points) == pytest.approx(5.25)


def test_find_flip_exact_zero_and_no_bracket():
    assert measure.find_flip([(1.0, -1.0), (2.0, 0.0), (3.0, 2.0)]) == 2.0
    with pytest.raises(ValueError, match="brackets"):
        measure.find_flip([(1.0, 1.0), (2.0, 0.5), (3.0, 2.0)])
    with pytest.raises(ValueError):
        measure.find_flip([(1.0, -1.0)])


# ============================================================================
# Gain and band limits
# ============================================================================

def test_gain_db():
    assert measure.gain_db(10.0 * np.exp(0.3j), 1.0) == pytest.approx(20.0)
    assert measure.gain_db(0.5, 0.05j) == pytest.approx(20.0)
    gains = measure.gain_db([1.0, 0.1j], [0.1, 1.0])
    assert np.allclose(gains, [20.0, -20.0])
    with pytest.raises(ValueError):
        measure.gain_db(1.0, 0.0)


BAND_FREQ = np.array([1.0e9, 1.559e9, 1.575e9, 1.591e9, 2.0e9])
BAND_VALUES = np.array([30.0, 17.5, 18.2, 16.9, -5.0])


@pytest.mark.parametrize("order", [1, -1])
def test_band_limits_both_orders(order):
    freq = BAND_FREQ[::order]
    values = BAND_VALUES[::order]
    assert measure.band_max_db(freq, values, 1.559e9, 1.591e9) == 18.2
    assert measure.band_min_db(freq, values, 1.559e9, 1.591e9) == 16.9
    assert measure.band_max_db(freq, values, 1.56e9, 1.59e9) == 18.2
    assert measure.band_min_db(freq, values, 1.56e9, 1.59e9) == 18.2


def test_band_limits_empty_band():
    with pytest.raises(ValueError):
        measure.band_max_db(BAND_FREQ, BAND_VALUES, 1.2e9, 1.3e9)
    with pytest.raises(ValueError):
        measure.band_min_db(BAND_FREQ, BAND_VALUES, 1.6e9, 1.5e9)


# ============================================================================
# Figure report
# ============================================================================

def test_print_figures(capsys):
    measure.print_figures({"gain_db": 18.23456789, "nf_db": np.float64(1.5),
                           "cycles": 12})
    assert capsys.readouterr().out == \
        "gain_db = 18.2346\nnf_db = 1.5\ncycles = 12\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "1.0x",
                                   "1.5", None, 1 + 2j, np.array([1.0])])
def test_print_figures_refuses(capsys, value):
    with pytest.raises(ValueError):
        measure.print_figures({"gain_db": 18.0, "bad": value})
    assert capsys.readouterr().out == ""


# ============================================================================
# Decision flip
# ============================================================================

def square_law_bench(flip, balance_zero, calls=None):
    """A first stage that balances at balance_zero and a decision that
    saturates 0.01 dB either side of flip, as the comparator's does."""
    def evaluate(gain):
        if calls is not None:
            calls.append(gain)
        balance = 0.08 * (10 ** (gain / 10) - 10 ** (balance_zero / 10))
        decision = 0.6 * math.tanh((gain - flip) / 0.01)
        return balance, decision
    return evaluate


@pytest.mark.parametrize("flip, balance_zero", [(10.87, 10.80), (10.80, 10.87), (11.30, 11.30)])
def test_decision_flip_both_sides_of_balance(flip, balance_zero):
    calls = []
    found, count = measure.decision_flip(square_law_bench(flip, balance_zero, calls))
    assert found == pytest.approx(flip, abs=0.025)
    assert count == len(calls) <= 12


@pytest.mark.parametrize("flip, balance_zero", [(10.60, 10.90), (10.90, 10.60), (11.30, 11.32)])
def test_decision_flip_first_step(flip, balance_zero):
    """The threshold bench's settings: walk from 0.2 dB, resolve 0.1 dB."""
    calls = []
    found, count = measure.decision_flip(square_law_bench(flip, balance_zero, calls),
                                         resolution=0.1, first_step=0.2)
    assert found == pytest.approx(flip, abs=0.05)
    assert count == len(calls) <= 7


@pytest.mark.parametrize("flip, balance_zero, slope, most", [
    (11.30, 11.32, 0.08, 4), (10.95, 10.90, 0.08, 4), (10.60, 10.90, 0.08, 7),
    (10.90, 10.60, 0.08, 7), (9.40, 9.40, 0.16, 6), (12.40, 12.30, 0.04, 6)])
def test_decision_flip_one_start(flip, balance_zero, slope, most):
    """The threshold bench's search: one start and a guessed slope, right
    or off by a factor of 2 either way."""
    calls = []
    found, count = measure.decision_flip(square_law_bench(flip, balance_zero, calls), start=(11.0,),
                                         resolution=0.1, first_step=0.1, slope=slope)
    assert found == pytest.approx(flip, abs=0.05)
    assert count == len(calls) <= most


@pytest.mark.parametrize("aim", [-0.2, 0.2])
def test_decision_flip_aim(aim):
    """A trip aim away from balance zero moves the anchor, not the flip."""
    calls = []
    found, _ = measure.decision_flip(square_law_bench(10.95, 10.9, calls), start=(11.0,),
                                     resolution=0.1, first_step=0.1, slope=0.08, aim=aim)
    assert found == pytest.approx(10.95, abs=0.05)
    assert calls[1] == pytest.approx(10 * math.log10(10 ** 1.09 + aim / 0.08), abs=1e-9)


def test_decision_flip_one_start_no_flip():
    with pytest.raises(ValueError, match="no flip"):
        measure.decision_flip(square_law_bench(16.0, 16.0), start=(11.0,), slope=0.08)


@pytest.mark.parametrize("start", [(9.0, 13.0), (13.0, 9.0)])
def test_decision_flip_start_order(start):
    found, _ = measure.decision_flip(square_law_bench(9.6, 9.3), start=start)
    assert found == pytest.approx(9.6, abs=0.025)


def test_decision_flip_reaches_the_limits():
    found, _ = measure.decision_flip(square_law_bench(14.2, 14.0))
    assert found == pytest.approx(14.2, abs=0.025)


def test_decision_flip_outside_limits():
    with pytest.raises(ValueError, match="no flip"):
        measure.decision_flip(square_law_bench(16.0, 16.0))


def test_decision_flip_swapped_sign():
    def swapped(gain):
        balance, decision = square_law_bench(10.9, 10.9)(gain)
        return balance, -decision
    with pytest.raises(ValueError):
        measure.decision_flip(swapped)


def test_decision_flip_garbled_value():
    with pytest.raises(ValueError, match="non-finite"):
        measure.decision_flip(lambda gain: (float("nan"), 0.1))


def test_decision_flip_budget_is_a_count():
    with pytest.raises(ValueError, match="evaluations"):
        measure.decision_flip(square_law_bench(10.9, 12.5), budget=5)
