#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# post.py    figures of the sp, noise and tran benches
# ----------------------------------------------------------------------------
"""Reads the raw files that a deck wrote in its run folder and prints figures.

Usage: post.py sp|noise|tran [folder]   (folder defaults to $SIGNOFF_DIR)
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna_measure as measure  # noqa: E402

F0 = 1.575e9
BAND = (1.565e9, 1.585e9)
STABILITY_BAND = (0.1e9, 10e9)
RF_EMF = 10e-3          # tran bench source amplitude
WINDOW = (1.3e-6, 1.5e-6)


def at_carrier(freq, values):
    index = int(np.argmin(abs(freq - F0)))
    if abs(freq[index] - F0) > 1e3:
        raise ValueError(f"no point at {F0:g} Hz")
    return values[index]


def sp(folder):
    band = measure.read_raw(folder / "band.raw")
    supply = measure.read_raw(folder / "supply.raw")
    twoport = measure.read_raw(folder / "twoport.raw")
    freq = band["frequency"].real

    gain_db = 20 * math.log10(abs(at_carrier(freq, band["v(rf_out)"])))
    s11_db = 20 * np.log10(abs(band["s11"]))
    supply_db = 20 * math.log10(abs(at_carrier(supply["frequency"].real, supply["v(rf_out)"])))
    k_min, delta_max = measure.worst_stability(
        twoport["frequency"].real, twoport["s_1_1"], twoport["s_1_2"], twoport["s_2_1"], twoport["s_2_2"],
        *STABILITY_BAND)

    return {
        "gain_db": gain_db,
        "s11_max_db": measure.band_max_db(freq, s11_db, *BAND),
        "supply_gain_db": supply_db,
        "supply_margin_db": gain_db - supply_db,
        "k_min": k_min,
        "delta_max": delta_max,
    }


def noise(folder):
    transfer = measure.read_raw(folder / "transfer.raw")
    onoise = measure.read_raw(folder / "onoise.raw")
    gain = abs(at_carrier(transfer["frequency"].real, transfer["v(rf_out)"]))
    density = at_carrier(onoise["frequency"].real, onoise["onoise_spectrum"].real) ** 2
    return {"nf_db": measure.noise_figure_db(density, gain)}


def tran(folder):
    wave = measure.read_raw(folder / "window.raw")
    amplitude = measure.tone_amplitude(wave["time"].real, wave["v(rf_out)"].real, F0, *WINDOW)
    return {"out_amplitude_mv": amplitude * 1e3, "gain_db": 20 * math.log10(amplitude / (RF_EMF / 2))}


# turn-on: the quiet run is subtracted from the run with the tone, the
# envelope is taken in windows of four periods, and the final value over
# the last 200 ns of the run
TURN_ON_FINAL = (0.6e-6, 0.8e-6)
TURN_ON_TOLERANCE_DB = 0.5
TURN_ON_DRIFT_DB = 0.1


def turn_on_envelope(folder):
    """Window ends, tone envelope at rf_out and the time enable rises, from
    the turn-on bench's two runs."""
    tone = measure.read_raw(folder / "tone.raw")
    quiet = measure.read_raw(folder / "quiet.raw")
    for name, wave, vectors in (("tone.raw", tone, ("time", "v(rf_out)", "v(enable)")),
                                ("quiet.raw", quiet, ("time", "v(rf_out)"))):
        for vector in vectors:
            if vector not in wave:
                raise ValueError(f"{name} lacks {vector}")
    time = tone["time"].real
    if quiet["time"].real[-1] < time[-1] or quiet["time"].real[0] > time[0]:
        raise ValueError("the quiet run does not cover the run with the tone")
    difference = tone["v(rf_out)"].real - np.interp(time, quiet["time"].real, quiet["v(rf_out)"].real)
    enable = tone["v(enable)"].real
    rise = measure.first_crossing(time, enable, float(np.max(enable)) / 2)
    ends, amplitude = measure.envelope(time, difference, F0, rise, TURN_ON_FINAL[1])
    return ends, amplitude, rise


def turn_on_settling(ends, amplitude, rise):
    """Turn-on time and final envelope value."""
    return measure.settling_time(ends, amplitude, rise, TURN_ON_FINAL, TURN_ON_TOLERANCE_DB, TURN_ON_DRIFT_DB)


def turn_on(folder):
    ends, amplitude, rise = turn_on_envelope(folder)
    settle, _ = turn_on_settling(ends, amplitude, rise)
    return {"turn_on_us": settle * 1e6, "enable_at_ns": rise * 1e9}


# two-tone intercept
TONES = (1.570e9, 1.580e9)
TWO_TONE_WINDOW = (50e-9, 150e-9)
TWO_TONE_RUNS = (("iip3_low.raw", "pin_low_dbm"), ("iip3_high.raw", "pin_high_dbm"))  # dBm available, each tone
SOURCE_OHMS = 50.0
FLOOR_SPACINGS = (4, 5, 6)
FLOOR_MARGIN_DB = 20.0
LEVEL_TOLERANCE_DB = 1.0


def decibels(amplitude):
    return 20 * math.log10(amplitude)


def available_amplitude(level_dbm):
    """Peak amplitude of an available level in dBm across a matched load."""
    return math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def two_tone(time, signal, window=TWO_TONE_WINDOW, tones=TONES):
    """Amplitudes of both tones and both third-order products.

    Each must fit whole cycles into the window, so that the rectangular
    window leaks nothing from one into another. The floor is the largest
    bin 4 to 6 spacings outside the pair, where only products of ninth
    order and higher fall. The larger product, the one the figures use,
    must clear it by FLOOR_MARGIN_DB.
    """
    low, high = sorted(tones)
    spacing = high - low
    start, stop = window
    length = stop - start
    for label, cycles in (("beat", spacing * length), ("lower tone", low * length)):
        if not (spacing > 0 and cycles >= 0.5 and abs(cycles - round(cycles)) < 1e-6):
            raise ValueError(f"window {start:g} to {stop:g} s holds {cycles:.6g} cycles of the {label}")

    def amplitude(frequency):
        return measure.tone_amplitude(time, signal, frequency, start, stop)

    found = {"tone_low": amplitude(low), "tone_high": amplitude(high),
             "im3_low": amplitude(2 * low - high), "im3_high": amplitude(2 * high - low)}
    floor = max(amplitude(frequency) for count in FLOOR_SPACINGS
                for frequency in (low - count * spacing, high + count * spacing))

    # checks
    margin = 10 ** (FLOOR_MARGIN_DB / 20)
    product = max(found["im3_low"], found["im3_high"])
    if not product > margin * floor:
        raise ValueError(f"third-order products not found above the floor of {floor:.3g} V")
    for name in ("tone_low", "tone_high"):
        if not found[name] > margin * product:
            raise ValueError(f"{name} not found above the third-order products")
    return found


def tone_db(found):
    return (decibels(found["tone_low"]) + decibels(found["tone_high"])) / 2


# The larger product sets the figures, because either one can fall on a
# wanted signal.
def im3_db(found):
    return max(decibels(found["im3_low"]), decibels(found["im3_high"]))


def intercept_dbm(pin_dbm, found):
    return pin_dbm + (tone_db(found) - im3_db(found)) / 2


def deck_levels(folder):
    """The two tone levels that the deck printed in its log."""
    log = folder / "run.log"
    if not log.exists():
        raise ValueError(f"{log} is missing")
    printed = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in dict(TWO_TONE_RUNS).values():
            printed[name.strip()] = float(value)
    missing = [level for _, level in TWO_TONE_RUNS if level not in printed]
    if missing:
        raise ValueError(f"{log} does not give {', '.join(missing)}")
    return [(name, printed[level]) for name, level in TWO_TONE_RUNS]


def iip3(folder):
    levels = []
    for name, pin_dbm in deck_levels(folder):
        wave = measure.read_raw(folder / name)
        for vector in ("time", "v(rf_out)"):
            if vector not in wave:
                raise ValueError(f"{name} lacks {vector}")
        levels.append((pin_dbm, two_tone(wave["time"], wave["v(rf_out)"])))
    (pin_low, low), (pin_high, high) = levels

    # The tones must rise with the level, or the waves and the printed levels disagree.
    step = pin_high - pin_low
    if not step > 0:
        raise ValueError(f"tone levels {pin_low:g} and {pin_high:g} dBm do not rise")
    if abs(tone_db(high) - tone_db(low) - step) > LEVEL_TOLERANCE_DB:
        raise ValueError(f"tones rose {tone_db(high) - tone_db(low):.2f} dB for a {step:g} dB step")

    available = available_amplitude(pin_low)
    return {
        "pin_dbm": pin_low,
        "iip3_dbm": intercept_dbm(pin_low, low),
        "im3_slope": (im3_db(high) - im3_db(low)) / step,
        "gain_db": tone_db(low) - decibels(available),
    }


# blocker desensitisation
BLOCKER = 1.71e9
BLOCKER_WINDOW = (100e-9, 100e-9 + 3 / 45e6)
DESENSE_DB = 1.0


def printed_levels(folder):
    """The wanted level and each run's blocker level from the deck's log."""
    log = folder / "run.log"
    if not log.exists():
        raise ValueError(f"{log} is missing")
    wanted, runs = None, {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name == "wanted_level_dbm":
            wanted = float(value)
        elif equals and name.startswith("blocker_dbm_"):
            runs[int(name.removeprefix("blocker_dbm_"))] = float(value)
    if wanted is None or not runs:
        raise ValueError(f"{log} gives no wanted level or no blocker level")
    if sorted(runs) != list(range(len(runs))):
        raise ValueError(f"{log} lacks a blocker run among {sorted(runs)}")
    return wanted, [runs[index] for index in range(len(runs))]


def desense_level(levels, gains_db, drop_db=DESENSE_DB):
    """Blocker level at which the wanted gain has fallen drop_db below its
    value at the lowest level, by straight lines between levels."""
    if len(levels) < 2 or len(levels) != len(gains_db):
        raise ValueError("desensitisation needs two or more levels, each with a gain")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ValueError(f"blocker levels {levels} do not rise")
    drops = [gains_db[0] - gain for gain in gains_db]
    if drops[1] >= drop_db:
        raise ValueError(f"the wanted gain fell {drops[1]:.2f} dB at the second level already")
    for index in range(1, len(levels)):
        if drops[index] >= drop_db:
            fraction = (drop_db - drops[index - 1]) / (drops[index] - drops[index - 1])
            return levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    raise ValueError(f"the wanted gain fell {max(drops):.2f} dB at most, under {drop_db:g} dB")


def blocker(folder):
    wanted_dbm, levels = printed_levels(folder)
    available = available_amplitude(wanted_dbm)
    start, stop = BLOCKER_WINDOW
    for frequency in (F0, BLOCKER):
        cycles = frequency * (stop - start)
        if abs(cycles - round(cycles)) > 1e-3:
            raise ValueError(f"the window holds {cycles:.4f} cycles of {frequency:g} Hz")
    gains = []
    for index in range(len(levels)):
        wave = measure.read_raw(folder / f"blocker{index}.raw")
        for vector in ("time", "v(rf_out)"):
            if vector not in wave:
                raise ValueError(f"blocker{index}.raw lacks {vector}")
        wanted = measure.tone_amplitude(wave["time"], wave["v(rf_out)"].real, F0, start, stop)
        gains.append(decibels(wanted / available))
    return {"gain_db": gains[0], "desense_dbm": desense_level(levels, gains),
            "drop_at_top_db": gains[0] - gains[-1]}


# test path noise
def test_noise(folder):
    """Noise at the comparator's first stage, referred to the detector
    difference by the stage's low-frequency gain, integrated over the run's
    band. The stage's own roll-off sets the bandwidth."""
    noise = measure.read_raw(folder / "stage_noise.raw")
    gain = measure.read_raw(folder / "stage_gain.raw")
    freq = noise["frequency"].real
    if not np.array_equal(freq, gain["frequency"].real):
        raise ValueError("noise and gain runs have different frequencies")
    stage_gain = abs(gain["v(xcmp.stage1)"][0] / (gain["v(det_p)"][0] - gain["v(det_n)"][0]))
    if not stage_gain > 1:
        raise ValueError(f"comparator first-stage gain {stage_gain:.3g} is not a gain")
    density = noise["onoise_spectrum"].real ** 2
    total = float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(freq)))
    return {"stage_gain": stage_gain, "input_noise_uv": math.sqrt(total) / stage_gain * 1e6}


BENCHES = {"sp": sp, "noise": noise, "tran": tran, "iip3": iip3, "test_noise": test_noise,
           "turn_on": turn_on, "blocker": blocker}

if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {'|'.join(BENCHES)} [folder]")
    folder = Path(sys.argv[2] if len(sys.argv) == 3 else os.environ["SIGNOFF_DIR"])
    measure.print_figures(BENCHES[sys.argv[1]](folder))
