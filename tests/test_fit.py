# ----------------------------------------------------------------------------
# test_fit.py    tests of the model fit
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import lna_fit as fit  # noqa: E402
import model as bench  # noqa: E402

FREQ = np.linspace(1.45e9, 1.70e9, 13)
F0 = 1.575e9
BOARD = {"r_source": 50.0, "l_gate": 17e-9, "r_gate": 5.6, "r_package": 0.5, "l_package": 1e-9}
PARAMS = {"c_dc": 2e-12, "r_in": 40.0, "l_in": 0.7e-9, "c_in": 0.9e-12, "gm": 0.06,
          "r_load": 63.0, "l_load": 7.5e-9, "c_load": 0.55e-12, "r_rail": 10.0, "c_rail": 60e-12,
          "r_term": 49.0, "c_pin": 0.2e-12}


# ---------------------------------------------------------------- networks
def test_series_rlc_known_answer():
    omega = 2 * math.pi * FREQ
    impedance = 40 + 1j * (omega * 0.7e-9 - 1 / (omega * 0.9e-12))
    r, l, c = fit.series_rlc(FREQ, impedance)
    assert r == pytest.approx(40, rel=1e-9)
    assert l == pytest.approx(0.7e-9, rel=1e-6)
    assert c == pytest.approx(0.9e-12, rel=1e-6)


def test_series_rlc_slow_reactance_gives_capacitor_alone():
    omega = 2 * math.pi * FREQ
    capacitance = 0.61e-12 * (1 - 0.03 * (FREQ - F0) / F0)
    r, l, c = fit.series_rlc(FREQ, 40 - 1j / (omega * capacitance))
    assert l == 0.0
    assert c == pytest.approx(0.61e-12, rel=0.01)


def test_series_capacitance_known_answer():
    omega = 2 * math.pi * FREQ
    assert fit.series_capacitance(FREQ, 0.05 - 1j / (omega * 2e-12)) == pytest.approx(2e-12, rel=1e-9)


def nodal_transfer(freq, params, board):
    """Voltage across c_in per volt of EMF, by nodal analysis of source,
    pin shunt, coupling capacitor and gate branch."""
    omega = 2 * math.pi * freq
    y_board = 1 / (board["r_source"] + board["r_gate"] + 1j * omega * board["l_gate"])
    y_shunt = 1j * omega * (board.get("c_pad", 0.0) + params.get("c_esd", 0.0))
    y_dc = 1j * omega * params["c_dc"]
    y_gate = 1 / (params["r_in"] + 1j * omega * params["l_in"] + 1 / (1j * omega * params["c_in"]))
    matrix = np.array([[y_board + y_shunt + y_dc, -y_dc], [-y_dc, y_dc + y_gate]])
    pin, gate = np.linalg.solve(matrix, np.array([y_board, 0]))
    return gate * y_gate / (1j * omega * params["c_in"])


def test_input_transfer_with_the_pin_shunt_known_answer():
    board = dict(BOARD, c_pad=72e-15)
    params = dict(PARAMS, c_esd=81e-15)
    expected = nodal_transfer(F0, params, board)
    assert fit.input_transfer(F0, params, board) == pytest.approx(expected, rel=1e-9)
    # the shunt moves the transfer by far more than the tolerance
    assert abs(fit.input_transfer(F0, PARAMS, BOARD) - expected) > 0.05 * abs(expected)


def test_input_transfer_without_shunt_is_the_series_loop():
    assert fit.input_transfer(F0, PARAMS, BOARD) == pytest.approx(nodal_transfer(F0, PARAMS, BOARD), rel=1e-9)


def test_tank_fit_recovers_the_tank_behind_its_rail():
    impedance = fit.output_impedance(FREQ, PARAMS, BOARD, c_extra=1e-12)
    r, l, c = fit.tank_rlc(FREQ, impedance, PARAMS, BOARD, c_extra=1e-12)
    assert r == pytest.approx(63.0, rel=1e-4)
    assert l == pytest.approx(7.5e-9, rel=1e-4)
    assert c == pytest.approx(0.55e-12, rel=1e-3)


def test_fit_gm_scales_onto_the_measurement():
    shape = fit.input_transfer(FREQ, PARAMS, BOARD) * fit.output_impedance(FREQ, PARAMS, BOARD, 1e-12)
    assert fit.fit_gm(0.06 * shape, shape) == pytest.approx(0.06, rel=1e-9)
    assert fit.fit_gm(-0.03 * shape, shape) == pytest.approx(0.03, rel=1e-9)


def test_pin_admittance_known_answer():
    admittance = 1 / 49 + 2j * math.pi * F0 * 0.2e-12
    r, c = fit.pin_admittance(F0, admittance)
    assert r == pytest.approx(49, rel=1e-9)
    assert c == pytest.approx(0.2e-12, rel=1e-9)


def test_injection_capacitance_round_trip():
    _, tone, _ = fit.forced_transfers(F0, PARAMS, BOARD, 0.6e-12, r_switch=10)
    ratio = abs(tone / fit.input_transfer(F0, PARAMS, BOARD))
    assert fit.injection_capacitance(F0, ratio, PARAMS, BOARD, r_switch=10) == pytest.approx(0.6e-12, rel=1e-6)
    assert fit.injection_capacitance(F0, 1.3 * ratio, PARAMS, BOARD, r_switch=10) > 1.3 * 0.6e-12
    with pytest.raises(ValueError):
        fit.injection_capacitance(F0, 1e3, PARAMS, BOARD, r_switch=10)


# ---------------------------------------------------------------- compression
def test_tanh_describing_limits():
    assert fit.tanh_describing(1e-4)[0] == pytest.approx(1, rel=1e-6)
    assert fit.tanh_describing(100)[0] == pytest.approx(4 / (math.pi * 100), rel=0.02)


def test_v_sat_compresses_one_db_at_the_given_amplitude():
    v_sat = fit.v_sat_for_p1db(0.3)
    assert 20 * math.log10(fit.tanh_describing(0.3 / v_sat)[0]) == pytest.approx(-1.0, abs=1e-4)
    # small-signal series 1 - x^2/4 puts the 1 dB point near x = 0.66
    assert 0.3 / 0.8 < v_sat < 0.3 / 0.6
    assert fit.v_sat_for_p1db(0.6) == pytest.approx(2 * v_sat, rel=1e-6)


@pytest.mark.parametrize("amplitude", [0.0, -0.1, float("nan")])
def test_v_sat_needs_a_positive_amplitude(amplitude):
    with pytest.raises(ValueError):
        fit.v_sat_for_p1db(amplitude)


def test_one_db_point_known_answer():
    levels = np.array([-40.0, -30.0, -20.0, -10.0, 0.0])
    gains = np.array([20.0, 19.8, 19.5, 18.9, 18.0])
    assert fit.one_db_point(levels, gains) == pytest.approx(-20 + 0.5 / 0.6 * 10, abs=1e-9)


def test_one_db_point_of_a_gain_that_grows_is_refused():
    levels = np.array([-40.0, -30.0, -20.0])
    with pytest.raises(ValueError, match="does not reach"):
        fit.one_db_point(levels, [18.0, 19.0, 20.0])


@pytest.mark.parametrize("levels, gains", [
    ([-40.0, -30.0, -20.0], [20.0, 19.9, 19.5]),
    ([-40.0, -30.0, -20.0], [20.0, float("nan"), 18.0]),
    ([-40.0, -30.0], [20.0, 19.0, 18.0]),
    ([-20.0, -30.0, -40.0], [20.0, 19.5, 18.0]),
    ([-40.0, -30.0, -20.0], []),
])
def test_one_db_point_garbled_sweeps_fail(levels, gains):
    with pytest.raises(ValueError):
        fit.one_db_point(levels, gains)


# ---------------------------------------------------------------- detector law
def law_phases(k_det, k_ref, offset):
    amplitudes = [(0.026, 0.0005), (0.0004, 0.029), (0.025, 0.029)]
    return [(out, pin, k_det * (out ** 2 - k_ref ** 2 * pin ** 2) + offset) for out, pin in amplitudes]


def test_detector_law_known_answer():
    k_det, k_ref, offset = fit.detector_law(law_phases(15.0, 0.77, 1e-3))
    assert k_det == pytest.approx(15.0, rel=1e-6)
    assert k_ref == pytest.approx(0.77, rel=1e-6)
    assert offset == pytest.approx(1e-3, rel=1e-6)


def test_detector_law_rejects_a_swapped_sign():
    phases = [(out, pin, -difference) for out, pin, difference in law_phases(15.0, 0.77, 0.0)]
    with pytest.raises(ValueError):
        fit.detector_law(phases)


def test_detector_law_garbled_phases_fail():
    with pytest.raises(ValueError):
        fit.detector_law(law_phases(15.0, 0.77, 0.0)[:2])
    with pytest.raises(ValueError):
        fit.detector_law([(0.02, 0.0, 1e-3), (0.02, 0.0, 1e-3), (0.02, 0.0, 1e-3)])
    with pytest.raises(ValueError):
        fit.detector_law([(0.02, 0.0, float("nan"))] + law_phases(15.0, 0.77, 0.0))


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_a_rippled_step(sign):
    time = np.linspace(0, 400e-9, 20001)
    start, tau = 100e-9, 40e-9
    step = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0)
    signal = 0.2 + sign * 5e-3 * step + 1e-3 * np.sin(2 * math.pi * 2 * F0 * time)
    assert fit.settling_time(time, signal, start, 400e-9, 1 / F0) == pytest.approx(tau, rel=0.03)


def test_settling_time_without_a_step_fails():
    time = np.linspace(0, 400e-9, 20001)
    with pytest.raises(ValueError):
        fit.settling_time(time, np.full(time.size, 0.2), 100e-9, 400e-9, 1 / F0)
    with pytest.raises(ValueError):
        fit.settling_time(time, np.full(time.size, 0.2), 100e-9, 500e-9, 1 / F0)


# ---------------------------------------------------------------- noise and gain
def test_noise_density_known_answer():
    excess_board, slope = 0.05, 1e17

    def nf_db(en):
        return 10 * math.log10(1 + excess_board + slope * en ** 2)

    assert fit.noise_density(1e-9, nf_db(0), nf_db(1e-9), nf_db(0.4e-9)) == pytest.approx(0.4e-9, rel=1e-9)
    with pytest.raises(ValueError):
        fit.noise_density(1e-9, nf_db(0), nf_db(1e-9), nf_db(0) - 0.01)


def test_leakage_current_known_answer():
    assert fit.leakage_current(8e-9) == 8e-9


@pytest.mark.parametrize("current", [-8e-9, 0.0, 5.4e-3, float("nan")])
def test_leakage_current_of_a_run_not_powered_down_fails(current):
    with pytest.raises(ValueError):
        fit.leakage_current(current)


def test_low_gain_takes_the_low_gain_branch():
    params = dict(PARAMS, r_in_low=60.0, l_in_low=0.5e-9, c_in_low=1.1e-12)
    low = bench.low_gain(params)
    assert (low["r_in"], low["l_in"], low["c_in"]) == (60.0, 0.5e-9, 1.1e-12)
    assert params["r_in"] == 40.0


@pytest.mark.parametrize("high, low", [(9.0, 3.0), (3.0, 9.0)])
def test_mode_figures_keep_each_mode(high, low):
    macro = {"freq": FREQ, "gain": np.full(13, high / 2, dtype=complex), "gain_low": np.full(13, low / 2, dtype=complex)}
    model = {"gain": high, "gain_low": 2 * low, "nf_db": 1.0, "nf_low_db": 4.0}
    figures = bench.mode_figures(macro, model, {"": 1.1, "_low": 3.9})
    assert figures["transistor_gain_db"] == pytest.approx(20 * math.log10(high))
    assert figures["transistor_gain_low_db"] == pytest.approx(20 * math.log10(low))
    assert figures["gain_error_db"] == pytest.approx(20 * math.log10(2))
    assert figures["gain_error_low_db"] == pytest.approx(20 * math.log10(4))
    assert figures["transistor_nf_low_db"] == 3.9 and figures["model_nf_low_db"] == 4.0


def test_gm_for_gain_doubles_at_six_db():
    assert fit.gm_for_gain({"gm": 0.05}, 20.0, 20.0 + 20 * math.log10(2)) == pytest.approx(0.1, rel=1e-12)
    assert fit.gm_for_gain({"gm": 0.05}, 20.0, 20.0 - 20 * math.log10(2)) == pytest.approx(0.025, rel=1e-12)


def test_flip_gain_known_answer():
    params = {"k_det": 10.0, "k_ref": 0.8, "det_offset": 0.0}
    assert fit.flip_gain_db(params, 20.0, 0.048, 0.030) == pytest.approx(20 + 20 * math.log10(0.5), abs=1e-9)
    params["det_offset"] = 1e-3
    balance = math.sqrt(0.64 * 0.03 ** 2 - 1e-4)
    assert fit.flip_gain_db(params, 20.0, 0.048, 0.030) == pytest.approx(20 + 20 * math.log10(balance / 0.048),
                                                                         abs=1e-9)


# ---------------------------------------------------------------- bench and model agree
def test_board_matches_the_bench_board():
    text = (ROOT / "benches/common_bench.spice").read_text()
    inductance = re.search(r"\.subckt board_lg a b l=([\d.]+)n", text)
    assert inductance and float(inductance.group(1)) * 1e-9 == pytest.approx(bench.BOARD["l_gate"])
    assert "{2*3.14159265*1.575e9*l*tol/30}" in text
    assert bench.BOARD["r_gate"] == pytest.approx(2 * math.pi * 1.575e9 * bench.BOARD["l_gate"] / 30)
    assert re.search(r"L1\s+pin\s+mid\s+1n", text) and re.search(r"R1\s+mid\s+die\s+0\.5", text)
    pad = re.search(r"\.subckt chip_pad pad vss cpad=([\d.]+)f", text)
    assert pad and float(pad.group(1)) * 1e-15 == pytest.approx(bench.BOARD["c_pad"])


def test_every_fitted_parameter_is_a_model_parameter():
    model = (ROOT / "model/nyagnss_lna.va").read_text()
    view = (ROOT / "model/nyagnss_lna_model.spice").read_text()
    for name in bench.PARAMETERS:
        assert re.search(rf"parameter real {name}\s", model), name
        assert f"{name}={{{name}}}" in view, name
