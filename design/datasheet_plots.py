#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py    datasheet curves from sign-off and sweep runs
# ----------------------------------------------------------------------------
"""Usage: datasheet_plots.py [SPEC [MODES_SPEC]]

SPEC is the spec folder of a sign-off run of signoff/nyagnss_lna.toml
(default build/signoff/nyagnss_lna/spec), MODES_SPEC that of
signoff/nyagnss_lna_modes.toml (default build/signoff/nyagnss_lna_modes/spec).
The model curves come from build/sweeps (make compression
detector-transfer). Writes doc/plots/*.png."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lna_measure as measure  # noqa: E402
import lna_runs as runs        # noqa: E402
import post                    # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODES_CORNERS = CORNERS + ("ff_hot",)
SWEEPS = ROOT / "build/sweeps"
PLOTS = ROOT / "doc/plots"
SIZE = (5.0, 3.2)


def figure():
    plot, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.grid(True, linewidth=0.4)
    return plot, axes


def save(plot, name):
    plot.tight_layout()
    path = PLOTS / name
    plot.savefig(path)
    plt.close(plot)
    print(path)


def read_csv(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


# ---------------------------------------------------------------- signal path
def gain_and_match(spec):
    plot, axes = figure()
    right = axes.twinx()
    for corner in CORNERS:
        band = measure.read_raw(spec / "sp" / corner / "band.raw")
        freq = band["frequency"].real / 1e9
        line, = axes.plot(freq, 20 * np.log10(abs(band["v(rf_out)"])), label=corner)
        right.plot(freq, 20 * np.log10(abs(band["s11"])), linestyle="--", color=line.get_color())
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain (dB), solid")
    right.set_ylabel("S11 (dB), dashed")
    axes.legend(fontsize=7, loc="upper center", ncol=4)
    save(plot, "gain_s11.png")


def noise_figure(spec):
    plot, axes = figure()
    for corner in CORNERS:
        transfer = measure.read_raw(spec / "noise" / corner / "transfer.raw")
        onoise = measure.read_raw(spec / "noise" / corner / "onoise.raw")
        freq = onoise["frequency"].real
        gain = np.interp(freq, transfer["frequency"].real, abs(transfer["v(rf_out)"]))
        axes.plot(freq / 1e9, measure.noise_figure_db(onoise["onoise_spectrum"].real ** 2, gain), label=corner)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.legend(fontsize=7)
    save(plot, "noise_figure.png")


# ---------------------------------------------------------------- model sweeps
def compression():
    sweep = read_csv(SWEEPS / "compression-tt/compression.csv")
    figures = runs.values((SWEEPS / "fit-tt/spec/model/tt/command.log").read_text())
    plot, axes = figure()
    axes.plot(sweep["input_dbm"], sweep["gain_db"], label="model")
    levels = sorted(int(name.split("_")[1][:-3]) for name in figures if name.startswith("compression_"))
    axes.plot([-level for level in levels],
              [figures["transistor_gain_db"] + figures[f"compression_{level}dbm_db"] for level in levels],
              "o", label="transistors (fit points)")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=7)
    save(plot, "compression.png")


def detector_transfer():
    plot, axes = figure()
    for corner in ("tt", "ss_hot", "ff_cold"):
        sweep = read_csv(SWEEPS / f"detector-{corner}/detector.csv")
        axes.plot(sweep["out_mv"], sweep["difference_mv"], label=corner)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xscale("log")
    axes.set_xlabel("output amplitude with the tone injected (mV)")
    axes.set_ylabel("detector difference (mV)")
    axes.legend(fontsize=7)
    save(plot, "detector_transfer.png")


# ---------------------------------------------------------------- test threshold
def flip_samples(spec):
    flips = []
    logs = (spec / "threshold").glob("tt_sample_*/command.log")
    for log in sorted(logs, key=lambda path: int(path.parent.name.rsplit("_", 1)[1])):
        found = runs.values(log.read_text())
        if "flip_gain_db" not in found:
            raise ValueError(f"{log} holds no flip_gain_db")
        flips.append(found["flip_gain_db"])
    if len(flips) < 2:
        raise ValueError("fewer than two threshold samples at tt")
    plot, axes = figure()
    axes.plot(range(1, len(flips) + 1), flips, "o")
    mean, sigma = float(np.mean(flips)), float(np.std(flips, ddof=1))
    for value, style in ((mean, "-"), (mean - 3 * sigma, "--"), (mean + 3 * sigma, "--")):
        axes.axhline(value, color="gray", linestyle=style, linewidth=0.8)
    axes.axhspan(9, 13, color="green", alpha=0.08)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("flip gain (dB)")
    axes.set_title(f"mean {mean:.2f} dB, sigma {sigma:.3f} dB", fontsize=8)
    save(plot, "flip_samples.png")


# ---------------------------------------------------------------- modes
def turn_on(spec):
    """Tone envelope at rf_out against its final value, from the turn-on
    bench's two runs, as benches/post.py takes it."""
    plot, axes = figure()
    for corner in MODES_CORNERS:
        ends, amplitude, rise = post.turn_on_envelope(spec / "turn_on" / corner)
        _, final = post.turn_on_settling(ends, amplitude, rise)
        axes.plot((ends - rise) * 1e9, 20 * np.log10(amplitude / final), label=corner)
    axes.axhspan(-post.TURN_ON_TOLERANCE_DB, post.TURN_ON_TOLERANCE_DB, color="green", alpha=0.08)
    axes.set_ylim(-6, 1)
    axes.set_xlabel("time after enable rises (ns)")
    axes.set_ylabel("gain against final value (dB)")
    axes.legend(fontsize=7)
    save(plot, "turn_on.png")


def turn_off(spec):
    plot, axes = figure()
    for corner in MODES_CORNERS:
        wave = measure.read_raw(spec / "power_down" / corner / "turn_off.raw")
        time, enable = wave["time"].real, wave["v(enable)"].real
        fall = measure.first_crossing(time, enable, float(np.max(enable)) / 2, rising=False)
        current = (wave["i(vidd)"].real + wave["i(vib)"].real) * 1e6
        axes.plot((time - fall) * 1e9, np.clip(current, 1e-3, None), label=corner)
    axes.axhline(1.0, color="gray", linestyle="--", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_xlabel("time after enable falls (ns)")
    axes.set_ylabel("supply and ibias current (uA)")
    axes.legend(fontsize=7)
    save(plot, "turn_off.png")


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/nyagnss_lna/spec"
    modes = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/signoff/nyagnss_lna_modes/spec"
    PLOTS.mkdir(parents=True, exist_ok=True)
    gain_and_match(spec)
    noise_figure(spec)
    compression()
    detector_transfer()
    flip_samples(spec)
    turn_on(modes)
    turn_off(modes)


if __name__ == "__main__":
    main()
