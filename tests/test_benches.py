# ----------------------------------------------------------------------------
# test_benches.py    tests of the bench helpers around the measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lna_runs  # noqa: E402
import post      # noqa: E402


# ---------------------------------------------------------------- log values
def test_values_reads_plain_and_measure_lines():
    log = "cut0 = 7.90079\nbalance             =  -6.435454e-02 from=  1.8e-07 to=  2.0e-07\n"
    found = lna_runs.values(log)
    assert found["cut0"] == pytest.approx(7.90079)
    assert found["balance"] == pytest.approx(-6.435454e-02)


def test_values_skips_garbled_numbers():
    found = lna_runs.values("cut0 = 7.9x\ncut1 = failed\n")
    assert "cut0" not in found and "cut1" not in found


def test_run_refuses_without_signoff():
    with pytest.raises(SystemExit):
        lna_runs.Setting()


# ---------------------------------------------------------------- carrier point
def test_tone_level_known_answer():
    assert lna_runs.tone_at(-20) == lna_runs.TONE.replace("63.2m", "63.25m")
    # 6 dB more is twice the EMF
    assert lna_runs.tone_at(-14) == "dc 0 sin(0 126.2m 1.575e9 0)"
    with pytest.raises(ValueError):
        lna_runs.tone_at("loud")


def test_at_carrier_picks_the_carrier():
    freq = np.array([1.574e9, 1.575e9, 1.576e9])
    values = np.array([1.0, 2.0, 3.0])
    assert post.at_carrier(freq, values) == 2.0
    assert post.at_carrier(freq[::-1], values[::-1]) == 2.0


def test_at_carrier_fails_without_the_carrier():
    with pytest.raises(ValueError):
        post.at_carrier(np.array([1.57e9, 1.58e9]), np.array([1.0, 2.0]))


# ---------------------------------------------------------------- whole figures
def test_noise_figure_from_files(tmp_path):
    # output noise equal to the source's own gives 3.01 dB
    gain = 4.0
    source = np.sqrt(4 * 1.380649e-23 * 290 * 50) * gain
    write_raw(tmp_path / "transfer.raw", "frequency", [1.575e9], {"v(rf_out)": [gain + 0j]}, complex_data=True)
    write_raw(tmp_path / "onoise.raw", "frequency", [1.575e9], {"onoise_spectrum": [source]})
    assert post.noise(tmp_path)["nf_db"] == pytest.approx(3.0103, abs=1e-3)


def test_noise_figure_fails_on_missing_file(tmp_path):
    with pytest.raises(ValueError):
        post.noise(tmp_path)


def write_raw(path, scale, points, vectors, complex_data=False):
    names = [scale, *vectors]
    lines = ["Title: test", "Date: none", "Plotname: test", f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(points):
        row = [point, *(vector[index] for vector in vectors.values())]
        text = [f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}" for value in map(complex if complex_data else float, row)]
        lines.append(f" {index}\t{text[0]}")
        lines += [f"\t{value}" for value in text[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- turn-on
# The quiet run holds a ringing step at the carrier that the subtraction
# must remove; the tone's envelope follows 1 - exp(-t / 60 ns) from the
# enable edge, so it is within 0.5 dB after 60 ns ln(1 / 0.0559) = 173 ns.
def turn_on_files(folder, quiet_points=None):
    step = 25e-12
    time = np.arange(0.0, 0.8e-6 + step / 2, step)
    rise = 20.5e-9
    after = np.clip(time - rise, 0.0, None)
    ringing = 0.02 * (time > rise) * np.exp(-after / 150e-9) * np.sin(2 * np.pi * 1.575e9 * after)
    baseline = 1.13 - 0.01 * (1 - np.exp(-after / 200e-9)) + ringing
    tone = 5e-3 * (time > rise) * (1 - np.exp(-after / 60e-9)) * np.sin(2 * np.pi * 1.575e9 * time)
    enable = np.interp(time, [0, 20e-9, 21e-9, 1], [0, 0, 1.2, 1.2])
    write_raw(folder / "tone.raw", "time", time, {"v(rf_out)": baseline + tone, "v(enable)": enable})
    quiet = {"v(rf_out)": baseline} if quiet_points is None else quiet_points
    write_raw(folder / "quiet.raw", "time", time, quiet)


def test_turn_on_known_answer(tmp_path):
    turn_on_files(tmp_path)
    figures = post.turn_on(tmp_path)
    expected = 60e-9 * np.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert expected * 1e6 <= figures["turn_on_us"] <= (expected + 6e-9) * 1e6
    assert figures["enable_at_ns"] == pytest.approx(20.5, abs=0.05)


def test_turn_on_fails_without_the_quiet_run(tmp_path):
    turn_on_files(tmp_path, quiet_points={"v(other)": np.zeros(32001)})
    with pytest.raises(ValueError, match="quiet.raw lacks"):
        post.turn_on(tmp_path)


def test_turn_on_fails_on_missing_file(tmp_path):
    with pytest.raises(ValueError):
        post.turn_on(tmp_path)
