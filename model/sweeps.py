#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweeps.py    compression, detector and two-tone sweeps on the model
# ----------------------------------------------------------------------------
"""Runs the compiled model with the parameters that a model bench run at a
corner printed (signoff sim ... model --corner C --out build/sweeps/fit-C).

Usage: sweeps.py compression|detector|iip3 [corner ...]
"""

import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lna_measure as measure  # noqa: E402
import lna_runs as runs        # noqa: E402
import model as bench          # noqa: E402
import post                    # noqa: E402

OUT = ROOT / "build/sweeps"
F0 = bench.F0

COMPRESSION_LEVELS = np.arange(-40.0, 1.0, 2.0)      # dBm available
DETECTOR_GAINS = np.arange(0.0, 24.5, 1.5)            # dB, normal-mode gain
DETECTOR_TIME = 400e-9
TWO_TONE_DBM = -30.0


# ---------------------------------------------------------------- fitted runs
def fitted(corner):
    """Parameters and figures printed by the model bench at the corner."""
    log = OUT / f"fit-{corner}/spec/model/{corner}/command.log"
    if not log.exists():
        raise SystemExit(f"{log} is missing: run signoff sim signoff/nyagnss_lna.toml model --corner {corner} "
                         f"--out {OUT}/fit-{corner}")
    figures = runs.values(log.read_text())
    return bench.parameters_from(figures), figures


def vdd_of(corner):
    limits = tomllib.loads((ROOT / "signoff/nyagnss_lna.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return float(entry["vdd"])
    raise SystemExit(f"no corner {corner} in the limits")


def model_lines(params, vdd, tone_on=0.0, bias_on=0.0, **changes):
    merged = dict(params, **changes)
    values = " ".join(f"{name}={merged[name]}" if isinstance(merged[name], str) else f"{name}={merged[name]:.6g}"
                      for name in bench.PARAMETERS)
    return f"""
.include "{ROOT / 'benches/common_bench.spice'}"
vsup  vpin   0      dc {vdd}
xpkg  vpin   vdd    package
xlg   a      rf_in  board_lg
xpdin rf_in  0      chip_pad
rtone tsrc   test_rf 50
xpdt  test_rf 0     chip_pad
xmix  rf_out 0      mixer_load
vton  tone_on 0     dc {tone_on}
vbon  bias_on 0     dc {bias_on}
venb  enable  0     dc {vdd}
vgl   gain_low 0    dc 0
vten  test_en 0     dc {bias_on}
nlna  rf_in rf_out test_rf tone_on 0 bias_on cmp det enable gain_low test_en vdd 0  lna_va
.model lna_va nyagnss_lna_va {values}
"""


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{text}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if runs.ERROR.search(line)]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed on {deck}: {bad[:2] or done.returncode}")
    return log


def control(body):
    return f".control\npre_osdi {bench.OSDI}\nset filetype=ascii\n{body}\n.endc\n"


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


# ---------------------------------------------------------------- compression
def compression(corner="tt"):
    params, figures = fitted(corner)
    folder = OUT / f"compression-{corner}"
    body = ""
    for index, level in enumerate(COMPRESSION_LEVELS):
        body += (f"alterparam emf={bench.emf_of(level):.6g}\nreset\ntran 8p 16n 0 8p\n"
                 f"write level{index}.raw v(rf_out)\n")
    text = model_lines(params, vdd_of(corner)) + f"""
.param emf=1m
vrf   src    0      dc 0 sin(0 {{emf}} {F0} 0)
rsrc  src    a      50
"""
    simulate(folder, "compression", text + control(body))
    rows = []
    for index, level in enumerate(COMPRESSION_LEVELS):
        wave = measure.read_raw(folder / f"level{index}.raw")
        amplitude = measure.tone_amplitude(wave["time"].real, wave["v(rf_out)"].real, F0, 8e-9, 16e-9)
        rows.append((level, 20 * math.log10(2 * amplitude / bench.emf_of(level))))
    gains = np.array([gain for _, gain in rows])
    p1db = bench.equations.one_db_point(COMPRESSION_LEVELS, gains)
    write_csv(folder / "compression.csv", ["input_dbm", "gain_db"], rows)
    return {"small_signal_gain_db": gains[0], "input_p1db_dbm": p1db}, rows, figures


# ---------------------------------------------------------------- detector transfer
def detector(corner):
    """Detector difference against output amplitude with the tone injected,
    the output level set through gm."""
    params, figures = fitted(corner)
    gain_db = figures["model_gain_db"]
    folder = OUT / f"detector-{corner}"
    text = model_lines(params, vdd_of(corner), tone_on=vdd_of(corner), bias_on=vdd_of(corner), gm="{gmv}")
    text += f"""
.param gmv={params['gm']:.6g}
vrf   src    0      dc 0
rsrc  src    a      50
vtone tsrc   0      dc 0 sin(0 {bench.TONE_EMF} {F0} 0)
"""
    body = ""
    for index, gain in enumerate(DETECTOR_GAINS):
        gm = params["gm"] * 10 ** ((gain - gain_db) / 20)
        body += (f"alterparam gmv={gm:.6g}\nreset\ntran 10p {DETECTOR_TIME} 0 10p\n"
                 f"write point{index}.raw v(rf_out) v(det) v(test_rf)\n")
    simulate(folder, "detector", text + control(body))
    rows = []
    for index, gain in enumerate(DETECTOR_GAINS):
        wave = measure.read_raw(folder / f"point{index}.raw")
        time = wave["time"].real
        amplitude = measure.tone_amplitude(time, wave["v(rf_out)"].real, F0, DETECTOR_TIME - 50e-9, DETECTOR_TIME)
        grid = np.linspace(DETECTOR_TIME - 50e-9, DETECTOR_TIME, 1001)
        difference = float(np.mean(np.interp(grid, time, wave["v(det)"].real)))
        rows.append((gain, amplitude * 1e3, difference * 1e3))
    write_csv(folder / "detector.csv", ["gain_db", "out_mv", "difference_mv"], rows)
    differences = np.array([row[2] for row in rows])
    crossing = np.nonzero(np.diff(np.sign(differences)) > 0)[0]
    if crossing.size != 1:
        raise ValueError(f"{corner}: the detector difference does not cross zero exactly once")
    index = crossing[0]
    flip = float(np.interp(0.0, differences[index:index + 2], DETECTOR_GAINS[index:index + 2]))
    return {"flip_gain_db": flip, "fitted_flip_gain_db": figures["model_flip_gain_db"]}, rows, figures


# ---------------------------------------------------------------- two tones
def two_tone(corner="tt"):
    params, figures = fitted(corner)
    folder = OUT / f"iip3-{corner}"
    emf = bench.emf_of(TWO_TONE_DBM)
    text = model_lines(params, vdd_of(corner)) + f"""
vtone1 src1  0      dc 0 sin(0 {emf:.6g} {post.TONES[0]})
vtone2 src   src1   dc 0 sin(0 {emf:.6g} {post.TONES[1]})
rsrc  src    a      50
.options reltol=1e-6
"""
    start, stop = post.TWO_TONE_WINDOW
    body = f"tran 5p {stop} {start} 5p\nlinearize v(rf_out)\nwrite two_tone.raw v(rf_out)"
    simulate(folder, "two_tone", text + control(body))
    wave = measure.read_raw(folder / "two_tone.raw")
    found = post.two_tone(wave["time"].real, wave["v(rf_out)"].real)
    gate = abs(bench.equations.input_transfer(F0, params, bench.BOARD))
    # tanh: the gate intercept amplitude is 2 v_sat
    expected = 10 * math.log10((2 * params["v_sat"] / gate) ** 2 / (8 * 50) / 1e-3)
    return {"model_iip3_dbm": post.intercept_dbm(TWO_TONE_DBM, found), "tanh_iip3_dbm": expected}, found, figures


SWEEPS = {"compression": compression, "detector": detector, "iip3": two_tone}


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in SWEEPS:
        sys.exit(f"usage: sweeps.py {'|'.join(SWEEPS)} [corner ...]")
    corners = sys.argv[2:] or ["tt"]
    for corner in corners:
        summary, _, _ = SWEEPS[sys.argv[1]](corner)
        for name, value in summary.items():
            print(f"{corner} {name} = {value:.4g}")


if __name__ == "__main__":
    main()
