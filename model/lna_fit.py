# ----------------------------------------------------------------------------
# lna_fit.py    parameter fit of the macro model
# ----------------------------------------------------------------------------
"""Equations of model/nyagnss_lna.va in the frequency domain, and the fits
that take its parameters from block simulations."""

import math

import numpy as np

# ---------------------------------------------------------------- checks
def _finite(name, values):
    array = np.asarray(values)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: empty or not finite")
    return array


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} = {value}: the fit gives no positive value")
    return value


# ---------------------------------------------------------------- networks
def _reactance_fit(omega, values):
    """Least squares of values = a w - b / w, with the columns scaled
    to one, because w and 1/w differ by twenty decades."""
    columns = np.column_stack([omega, -1 / omega])
    scale = np.linalg.norm(columns, axis=0)
    solution, *_ = np.linalg.lstsq(columns / scale, values, rcond=None)
    return solution / scale


def series_rlc(freq, impedance):
    """R, L and C of a series RLC fitted to Z(f) by least squares:
    Re Z = R, Im Z = w L - (1/C) / w. A band whose reactance rises more
    slowly than a capacitor's (the input's Miller and wiring terms do
    that) gives L = 0 and C alone."""
    freq = _finite("frequency", freq)
    impedance = _finite("impedance", impedance)
    if freq.size < 2 or freq.shape != impedance.shape:
        raise ValueError("series_rlc needs two or more matching points")
    omega = 2 * math.pi * freq
    inductance, elastance = _reactance_fit(omega, impedance.imag)
    if inductance <= 0:
        return _positive("r", float(np.mean(impedance.real))), 0.0, series_capacitance(freq, impedance)
    return (_positive("r", float(np.mean(impedance.real))), float(inductance),
            1 / _positive("1/c", float(elastance)))


def series_capacitance(freq, impedance):
    """C of a capacitor fitted to Z(f); its small series loss is left out."""
    freq = _finite("frequency", freq)
    impedance = _finite("impedance", impedance)
    if freq.shape != impedance.shape:
        raise ValueError("series_capacitance needs matching points")
    omega = 2 * math.pi * freq
    elastance = float(np.sum(-impedance.imag / omega) / np.sum(1 / omega ** 2))
    return 1 / _positive("1/c", elastance)


def board_impedance(freq, board):
    """Source resistance and gate inductor of the board, with the coil's loss."""
    omega = 2 * math.pi * np.asarray(freq)
    return board["r_source"] + 1j * omega * board["l_gate"] + board["r_gate"]


def gate_branch(freq, params):
    """Series RLC from the gate to vss, and the part across c_in."""
    omega = 2 * math.pi * np.asarray(freq)
    capacitor = 1 / (1j * omega * params["c_in"])
    return params["r_in"] + 1j * omega * params["l_in"] + capacitor, capacitor


def pin_divider(freq, params, board):
    """rf_in per volt of source EMF with the gate side open: the board
    against the bondpad and the ESD pair at the pin."""
    omega = 2 * math.pi * np.asarray(freq)
    shunt = 1j * omega * (board.get("c_pad", 0.0) + params.get("c_esd", 0.0))
    return 1 / (1 + board_impedance(freq, board) * shunt)


def source_side(freq, params, board):
    """Board, pin shunt and coupling capacitor, seen from the gate."""
    omega = 2 * math.pi * np.asarray(freq)
    return board_impedance(freq, board) * pin_divider(freq, params, board) + 1 / (1j * omega * params["c_dc"])


def input_transfer(freq, params, board):
    """Voltage across c_in per volt of source EMF."""
    branch, capacitor = gate_branch(freq, params)
    return capacitor * pin_divider(freq, params, board) / (source_side(freq, params, board) + branch)


def rail_impedance(freq, params, board):
    """The tank's rail: its filter, then the package to the supply."""
    omega = 2 * math.pi * np.asarray(freq)
    package = board["r_package"] + 1j * omega * board["l_package"]
    return 1 / (1 / (params["r_rail"] + package) + 1j * omega * params["c_rail"])


def output_impedance(freq, params, board, c_extra=0.0):
    """rf_out to ground: the tank on its rail, c_load and the mixer gate
    (c_extra)."""
    omega = 2 * math.pi * np.asarray(freq)
    tank = 1 / (1 / params["r_load"] + 1 / (1j * omega * params["l_load"]))
    return 1 / (1j * omega * (params["c_load"] + c_extra) + 1 / (tank + rail_impedance(freq, params, board)))


def tank_rlc(freq, impedance, params, board, c_extra=0.0, iterations=50):
    """r_load, l_load and c_load of output_impedance fitted to the
    measured impedance at rf_out: the rail is taken off, the rest fitted as
    a parallel RLC, and the capacitance moved outside the rail until it
    stops changing."""
    freq = _finite("frequency", freq)
    impedance = _finite("output impedance", impedance)
    omega = 2 * math.pi * freq
    rail = rail_impedance(freq, params, board)
    c_load = 0.0
    for _ in range(iterations):
        tank = 1 / (1 / impedance - 1j * omega * (c_load + c_extra)) - rail
        admittance = 1 / tank
        capacitance, reluctance = _reactance_fit(omega, admittance.imag)
        c_load += capacitance
        if abs(capacitance) < 1e-19:
            break
    else:
        raise ValueError("the tank fit does not settle")
    return (1 / _positive("1/r_load", float(np.mean(admittance.real))), 1 / _positive("1/l_load", float(reluctance)),
            _positive("c_load", c_load))


def detector_load(freq, normal, biased):
    """g_det and c_det from the output impedance with the detectors off
    and biased."""
    change = 1 / complex(biased) - 1 / complex(normal)
    if not (math.isfinite(change.real) and math.isfinite(change.imag)):
        raise ValueError("output impedance is not finite")
    return _positive("g_det", change.real), change.imag / (2 * math.pi * freq)


def fit_gm(measured, predicted_per_siemens):
    """Transconductance that scales the model's |gain| onto the measured
    |gain| in the least-squares sense."""
    measured = np.abs(_finite("measured gain", measured))
    shape = np.abs(_finite("model gain", predicted_per_siemens))
    return _positive("gm", float(np.sum(measured * shape) / np.sum(shape * shape)))


# ---------------------------------------------------------------- tone path
def forced_transfers(freq, params, board, c_inj, r_switch, r_tone=50.0):
    """With the series switch closed: the voltage across c_in per volt of
    signal EMF and per volt of tone EMF, and the test pin per volt of tone
    EMF. Nodes: test pin, injection node, gate."""
    omega = 2 * math.pi * freq
    y_switch = 1 / r_switch
    y_inj = 1j * omega * c_inj
    y_pin = 1 / params["r_term"] + 1j * omega * (params["c_pin"] + board.get("c_pad", 0.0))
    branch, capacitor = gate_branch(freq, params)
    source = source_side(freq, params, board)
    matrix = np.array([
        [1 / r_tone + y_pin + y_switch, -y_switch,        0],
        [-y_switch,                     y_switch + y_inj, -y_inj],
        [0,                             -y_inj,           y_inj + 1 / branch + 1 / source],
    ])
    signal = np.linalg.solve(matrix, np.array([0, 0, pin_divider(freq, params, board) / source]))
    tone = np.linalg.solve(matrix, np.array([1 / r_tone, 0, 0]))
    across = capacitor / branch
    return signal[2] * across, tone[2] * across, tone[0]


def injection_capacitance(freq, ratio, params, board, r_switch, r_tone=50.0):
    """c_inj that gives the measured ratio of the tone's drive at c_in, with
    the series switch closed, to the signal's in normal mode (each per volt
    of its own EMF). That ratio, not the signal gain with the switch
    closed, sets the flip gain. It grows with c_inj."""
    ratio = _positive("tone ratio", float(ratio))
    signal = abs(input_transfer(freq, params, board))

    def model_ratio(c_inj):
        return abs(forced_transfers(freq, params, board, c_inj, r_switch, r_tone)[1]) / signal

    low, high = 1e-16, 1e-10
    if not model_ratio(low) < ratio < model_ratio(high):
        raise ValueError(f"tone ratio {ratio} is outside what c_inj can give")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if model_ratio(middle) < ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def pin_admittance(freq, admittance):
    """r_term and c_pin from the test pin's admittance at one frequency."""
    admittance = complex(admittance)
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise ValueError("pin admittance is not finite")
    return 1 / _positive("1/r_term", admittance.real), _positive("c_pin", admittance.imag / (2 * math.pi * freq))


# ---------------------------------------------------------------- compression
def tanh_describing(x, points=512):
    """Fundamental gain of tanh(x sin t) relative to its small-signal gain."""
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    x = np.atleast_1d(np.asarray(x, dtype=float))
    fundamental = 2 * np.mean(np.tanh(np.outer(x, np.sin(theta))) * np.sin(theta), axis=1)
    with np.errstate(invalid="ignore", divide="ignore"):
        ratio = np.where(x > 0, fundamental / np.where(x > 0, x, 1), 1.0)
    return ratio


def one_db_point(levels, gains_db):
    """Input level where the gain has fallen 1 dB below the first level's,
    interpolated between the two levels around it."""
    levels = _finite("levels", levels)
    gains = _finite("gains", gains_db)
    drop = gains[0] - gains
    if levels.shape != drop.shape or np.any(np.diff(levels) <= 0):
        raise ValueError("the levels must rise, one gain per level")
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise ValueError("the sweep does not reach the 1 dB compression point")
    index = beyond[0]
    if index == 0:
        raise ValueError("the first level is already compressed")
    return float(np.interp(1.0, drop[index - 1:index + 1], levels[index - 1:index + 1]))


def v_sat_for_p1db(gate_amplitude):
    """v_sat of gm v_sat tanh(v / v_sat) that compresses by exactly 1 dB at
    this gate amplitude, the transistors' own 1 dB point."""
    amplitude = float(_finite("gate amplitude", [gate_amplitude])[0])
    if not amplitude > 0:
        raise ValueError(f"gate amplitude {amplitude:.3g} V is not positive")
    target = 10 ** (-1 / 20)
    low, high = 0.01, 10.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        if tanh_describing(middle)[0] > target:
            low = middle
        else:
            high = middle
    return amplitude / math.sqrt(low * high)


# ---------------------------------------------------------------- detector law
def detector_law(phases):
    """k_det, k_ref and the offset of
    difference = k_det (A_out^2 - k_ref^2 A_pin^2) + offset
    from (A_out, A_pin, difference) of three or more phases, by least
    squares. The phases should hold both tones together, as the tone-on
    phase of the test does, because the pair's cross-coupled loads do not
    add the two tones' effects exactly."""
    rows = np.array(phases, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 3 or not np.all(np.isfinite(rows)):
        raise ValueError("detector law needs three or more finite (A_out, A_pin, difference) phases")
    columns = np.column_stack([rows[:, 0] ** 2, -rows[:, 1] ** 2, np.ones(len(rows))])
    if np.linalg.matrix_rank(columns) < 3:
        raise ValueError("the phases do not separate the output tone, the test tone and the offset")
    (k_det, k_ref_squared, offset), *_ = np.linalg.lstsq(columns, rows[:, 2], rcond=None)
    _positive("k_det", k_det)
    return k_det, math.sqrt(_positive("k_ref^2", k_ref_squared / k_det)), float(offset)


def settling_time(time, signal, start, stop, period, fraction=1 - math.exp(-1)):
    """Time after start at which the signal, averaged over one period, has
    covered fraction of its step from its mean over the period before start
    to its mean over the last fifth of the window."""
    time = _finite("time", time)
    signal = _finite("signal", signal)
    if time.shape != signal.shape or not time[0] <= start - period < start < stop <= time[-1]:
        raise ValueError("settling window lies outside the waveform")
    step = period / 16
    before = np.interp(start - period + step * (np.arange(16) + 0.5), time, signal)
    grid = np.arange(start, stop, step)
    smooth = np.convolve(np.interp(grid, time, signal), np.ones(16) / 16, mode="valid")
    grid = grid[15:] - period / 2
    initial = float(np.mean(before))
    final = float(np.mean(smooth[int(0.8 * smooth.size):]))
    if abs(final - initial) < 1e-9:
        raise ValueError("no step to time")
    covered = (smooth - initial) / (final - initial)
    reached = np.nonzero(covered >= fraction)[0]
    if reached.size == 0:
        raise ValueError("the signal never covers the fraction of its step")
    index = reached[0]
    if index == 0:
        return float(max(grid[0] - start, 0.0))
    x0, x1 = covered[index - 1], covered[index]
    return float(grid[index - 1] + (fraction - x0) / (x1 - x0) * (grid[index] - grid[index - 1]) - start)


# ---------------------------------------------------------------- noise and gain
def noise_density(en_trial, nf_quiet_db, nf_trial_db, nf_target_db):
    """The model's excess noise factor is F - 1 = a + b en^2, where a is
    the board's own (the gate inductor's loss). Runs with en = 0 and with
    en_trial give a and b."""
    quiet = 10 ** (nf_quiet_db / 10) - 1
    slope = (10 ** (nf_trial_db / 10) - 1 - quiet) / en_trial ** 2
    _positive("noise added by the trial en", slope)
    return math.sqrt(_positive("excess noise left for en", 10 ** (nf_target_db / 10) - 1 - quiet) / slope)


def leakage_current(supply_current):
    """i_leak from the supply pin current with enable low. A current that
    is not positive, or over 100 uA, shows a run in which the amplifier
    was not powered down."""
    current = float(_finite("supply current", [supply_current])[0])
    if not 0 < current < 100e-6:
        raise ValueError(f"supply current {current:.3g} A with enable low is no standby leakage")
    return current


def gm_for_gain(params, gain_db, target_db):
    """The model's small-signal gain is proportional to gm."""
    return params["gm"] * 10 ** ((target_db - gain_db) / 20)


def flip_gain_db(params, gain_db, out_amplitude, pin_amplitude):
    """Gain at which the tone-on difference crosses zero, given the output
    and test pin amplitudes at gain_db with the tone injected."""
    balance = params["k_ref"] ** 2 * pin_amplitude ** 2 - params["det_offset"] / params["k_det"]
    _positive("output amplitude at balance", balance)
    _positive("output amplitude", out_amplitude)
    return gain_db + 20 * math.log10(math.sqrt(balance) / out_amplitude)
