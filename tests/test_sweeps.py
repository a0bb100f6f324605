# ----------------------------------------------------------------------------
# test_sweeps.py    tests of the test-path noise and compression figures
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import post    # noqa: E402
import sweeps  # noqa: E402

FREQ = np.logspace(3, 6, 61)


def write_raw(path, freq, vectors, plot="AC Analysis", complex_values=False):
    names = list(vectors)
    lines = ["Title: test", "Date: none", f"Plotname: {plot}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(freq)}", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(freq):
        if complex_values:
            lines.append(f" {index}\t{point:.15e},0.0")
            lines += [f"\t{complex(vectors[name][index]).real:.15e},{complex(vectors[name][index]).imag:.15e}"
                      for name in names]
        else:
            lines.append(f" {index}\t{point:.15e}")
            lines += [f"\t{vectors[name][index]:.15e}" for name in names]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def noise_run(folder, density=1e-7, gain=14.0, freq=FREQ):
    write_raw(folder / "stage_noise.raw", freq, {"onoise_spectrum": np.full(freq.size, density)},
              plot="Noise Spectral Density Curves")
    difference = np.full(freq.size, 1e-3 + 0j)
    write_raw(folder / "stage_gain.raw", freq, {"v(xcmp.stage1)": gain * difference, "v(det_p)": difference / 2,
                                                "v(det_n)": -difference / 2}, complex_values=True)


# ---------------------------------------------------------------- test path noise
def test_noise_known_answer(tmp_path):
    noise_run(tmp_path)
    figures = post.test_noise(tmp_path)
    assert figures["stage_gain"] == pytest.approx(14.0, rel=1e-9)
    expected = 1e-7 * math.sqrt(FREQ[-1] - FREQ[0]) / 14.0 * 1e6
    assert figures["input_noise_uv"] == pytest.approx(expected, rel=1e-6)


def test_noise_follows_the_gain(tmp_path):
    noise_run(tmp_path, gain=28.0)
    assert post.test_noise(tmp_path)["input_noise_uv"] == pytest.approx(1e-7 * math.sqrt(FREQ[-1] - FREQ[0]) / 28e-6,
                                                                       rel=1e-6)


def test_noise_garbled_runs_fail(tmp_path):
    noise_run(tmp_path, gain=0.5)
    with pytest.raises(ValueError):
        post.test_noise(tmp_path)
    noise_run(tmp_path)
    write_raw(tmp_path / "stage_noise.raw", FREQ[:-1], {"onoise_spectrum": np.full(FREQ.size - 1, 1e-7)})
    with pytest.raises(ValueError):
        post.test_noise(tmp_path)
    (tmp_path / "stage_gain.raw").unlink()
    with pytest.raises(ValueError):
        post.test_noise(tmp_path)
