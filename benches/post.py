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


BENCHES = {"sp": sp, "noise": noise, "tran": tran}

if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {'|'.join(BENCHES)} [folder]")
    folder = Path(sys.argv[2] if len(sys.argv) == 3 else os.environ["SIGNOFF_DIR"])
    measure.print_figures(BENCHES[sys.argv[1]](folder))
