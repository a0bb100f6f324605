# ----------------------------------------------------------------------------
# lna_measure.py
# Raw-file reader and figure extraction for LNA benches
# ----------------------------------------------------------------------------

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23

# Band edges written by ngspice can miss a round frequency by one ulp, so the
# band checks widen each edge by this relative amount.
BAND_TOLERANCE = 1e-9

_NUMBER = re.compile(
    r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf)", re.IGNORECASE
)
_INDEX = re.compile(r"\d+")


# ============================================================================
# Raw files
# ============================================================================

def _parse_number(token, path):
    if not _NUMBER.fullmatch(token):
        raise ValueError(f"{path}: non-numeric value {token!r}")
    return float(token)


def _parse_header_count(value, key, path):
    value = value.strip()
    if not _INDEX.fullmatch(value):
        raise ValueError(f"{path}: bad {key} line {value!r}")
    return int(value)


def read_raw(path):
    """Read one plot from an ngspice ASCII raw file.

    Returns a dict from lower-case vector name to a numpy array, the scale
    vector (time, frequency, sweep) included. Complex plots give complex
    arrays, except that the scale is returned real when its imaginary part
    is zero throughout. Values written as nan or inf are kept, because the
    Y and Z vectors of an S-parameter plot can be singular while the S
    vectors are fine. Binary files, several plots in one file, unpadded or
    multi-dimensional plots raise ValueError, as do a missing file, a
    truncated file, a non-numeric value and an unknown header line.
    """
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise ValueError(f"{path}: cannot read raw file ({error})") from None
    try:
        text = content.decode("ascii")
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not an ASCII raw file") from None

    lines = text.splitlines()
    header = {}
    names = []
    position = 0

    # header
    while True:
        if position >= len(lines):
            raise ValueError(f"{path}: no Values: section")
        line = lines[position]
        position += 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise ValueError(f"{path}: unknown header line {line!r}")
        if key in ("title", "date", "plotname", "flags",
                   "no. variables", "no. points"):
            if key in header:
                raise ValueError(f"{path}: several plots in one file")
            header[key] = value.strip()
        elif key in ("command", "option"):
            continue
        elif key == "dimensions":
            raise ValueError(f"{path}: multi-dimensional plots not supported")
        elif key == "binary":
            raise ValueError(f"{path}: binary raw file, use filetype=ascii")
        elif key == "variables":
            if "no. variables" not in header:
                raise ValueError(f"{path}: Variables: before No. Variables:")
            count = _parse_header_count(header["no. variables"],
                                        "No. Variables", path)
            if value.strip():
                raise ValueError(f"{path}: unexpected text after Variables:")
            for index in range(count):
                if position >= len(lines):
                    raise ValueError(f"{path}: variable list truncated")
                fields = lines[position].split()
                position += 1
                if len(fields) < 3 or fields[0] != str(index):
                    raise ValueError(
                        f"{path}: bad variable line {lines[position - 1]!r}")
                names.append(fields[1].lower())
        elif key == "values":
            if value.strip():
                raise ValueError(f"{path}: unexpected text after Values:")
            break
        else:
            raise ValueError(f"{path}: unknown header line {line!r}")

    # header checks
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise ValueError(f"{path}: header lacks {key!r}")
    variable_count = _parse_header_count(header["no. variables"],
                                         "No. Variables", path)
    point_count = _parse_header_count(header["no. points"],
                                      "No. Points", path)
    if variable_count == 0 or len(names) != variable_count:
        raise ValueError(f"{path}: variable list does not match header")
    if point_count == 0:
        raise ValueError(f"{path}: plot holds no points")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name")
    flags = header["flags"].lower().split()
    complex_plot = None
    for flag in flags:
        if flag in ("real", "complex") and complex_plot is None:
            complex_plot = flag == "complex"
        elif flag == "padded":
            continue
        else:
            raise ValueError(f"{path}: unsupported flag {flag!r}")
    if complex_plot is None:
        raise ValueError(f"{path}: flags name neither real nor complex")

    # values
    tokens = " ".join(lines[position:]).split()
    stride = variable_count + 1
    expected = point_count * stride
    if len(tokens) < expected:
        raise ValueError(
            f"{path}: truncated, {len(tokens)} of {expected} value fields")
    if len(tokens) > expected:
        if tokens[expected].lower() == "title:":
            raise ValueError(f"{path}: several plots in one file")
        raise ValueError(f"{path}: data beyond No. Points")
    dtype = complex if complex_plot else float
    data = np.empty((point_count, variable_count), dtype=dtype)
    for point in range(point_count):
        row = tokens[point * stride:(point + 1) * stride]
        if row[0] != str(point):
            raise ValueError(
                f"{path}: point {point} found index {row[0]!r}")
        for column, token in enumerate(row[1:]):
            if complex_plot:
                real_text, comma, imaginary_text = token.partition(",")
                if not comma:
                    raise ValueError(
                        f"{path}: complex value without comma {token!r}")
                data[point, column] = complex(
                    _parse_number(real_text, path),
                    _parse_number(imaginary_text, path))
            else:
                data[point, column] = _parse_number(token, path)

    vectors = {name: data[:, column].copy()
               for column, name in enumerate(names)}
    scale = vectors[names[0]]
    if complex_plot and np.all(scale.imag == 0.0):
        vectors[names[0]] = scale.real.copy()
    return vectors


# ============================================================================
# Input checks
# ============================================================================

def _finite(values, label, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.size == 0:
        raise ValueError(f"{label} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} holds non-finite values")
    return array


def _same_shape(*arrays):
    lengths = {np.shape(array) for array in arrays}
    if len(lengths) != 1:
        raise ValueError(f"arrays differ in shape: {sorted(lengths)}")


def _band_mask(freq, f_low, f_high):
    freq = _finite(freq, "frequency")
    if not (math.isfinite(f_low) and math.isfinite(f_high)) or f_low > f_high:
        raise ValueError(f"bad band {f_low} to {f_high}")
    low = f_low - BAND_TOLERANCE * abs(f_low)
    high = f_high + BAND_TOLERANCE * abs(f_high)
    mask = (freq >= low) & (freq <= high)
    if not np.any(mask):
        raise ValueError(f"no frequency point in {f_low:g} to {f_high:g} Hz")
    return mask


# ============================================================================
# Stability
# ============================================================================

def rollett(s11, s12, s21, s22):
    """Rollett factor K and |Delta| of a two-port, elementwise."""
    s11 = _finite(s11, "S11", complex)
    s12 = _finite(s12, "S12", complex)
    s21 = _finite(s21, "S21", complex)
    s22 = _finite(s22, "S22", complex)
    _same_shape(s11, s12, s21, s22)

    delta = s11 * s22 - s12 * s21
    coupling = np.abs(s12 * s21)
    if np.any(coupling == 0.0):
        raise ValueError("S12 S21 is zero, K is undefined")
    k = (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) \
        / (2.0 * coupling)
    return k, np.abs(delta)


def worst_stability(freq, s11, s12, s21, s22, f_low, f_high):
    """Lowest K and highest |Delta| over [f_low, f_high], edges included."""
    mask = _band_mask(freq, f_low, f_high)
    k, delta = rollett(s11, s12, s21, s22)
    _same_shape(mask, k)
    return float(np.min(k[mask])), float(np.max(delta[mask]))


# ============================================================================
# Noise
# ============================================================================

def noise_figure_db(onoise_v2_per_hz, gain_from_emf, rs=50.0, t0=290.0):
    """Noise figure in dB from output noise power density and EMF gain.

    onoise_v2_per_hz is in V^2/Hz and must leave out the source resistor.
    Note that ngspice names its output onoise_spectrum in V/sqrt(Hz), so
    that vector must be squared before it is passed here.
    """
    onoise = _finite(onoise_v2_per_hz, "output noise")
    gain = _finite(gain_from_emf, "gain")
    for label, value in (("rs", rs), ("t0", t0)):
        if not (math.isfinite(value) and value > 0.0):
            raise ValueError(f"{label} must be positive, got {value}")
    if np.any(onoise < 0.0):
        raise ValueError("output noise density is negative")
    if np.any(gain <= 0.0):
        raise ValueError("gain must be positive")

    factor = 1.0 + onoise / (4.0 * BOLTZMANN * t0 * rs * gain ** 2)
    figure = 10.0 * np.log10(factor)
    return float(figure) if figure.ndim == 0 else figure


# ============================================================================
# Transient tones
# ============================================================================

def tone_amplitude(time, signal, freq, t_start, t_stop):
    """Peak amplitude of the tone at freq within [t_start, t_stop].

    The largest whole number of periods that ends at t_stop is resampled
    onto a uniform grid by linear interpolation, the mean is removed and a
    single DFT bin is taken. Linear interpolation loses about
    (pi f h)^2 / 3 of the amplitude for a simulator step h, so the step must
    stay below about 1/30 of the period to keep that loss under 0.4 %.
    """
    time = _finite(time, "time")
    signal = _finite(signal, "signal")
    _same_shape(time, signal)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be a vector of at least two points")
    if np.any(np.diff(time) < 0.0):
        raise ValueError("time is not monotonic")
    if not (math.isfinite(freq) and freq > 0.0):
        raise ValueError(f"bad tone frequency {freq}")
    if not (math.isfinite(t_start) and math.isfinite(t_stop)):
        raise ValueError("window limits must be finite")

    period = 1.0 / freq
    slack = 1e-6 * period
    if time[0] > t_start + slack or time[-1] < t_stop - slack:
        raise ValueError(
            f"data {time[0]:g} to {time[-1]:g} s does not cover window "
            f"{t_start:g} to {t_stop:g} s")
    periods = math.floor((t_stop - t_start) / period + 1e-9)
    if periods < 2:
        raise ValueError("fewer than 2 periods fit in the window")

    # uniform grid
    inside = np.count_nonzero((time >= t_stop - periods * period)
                              & (time <= t_stop))
    per_period = max(64, math.ceil(4 * inside / periods))
    count = per_period * periods
    window = periods * period
    grid = t_stop - window + np.arange(count) * (window / count)
    samples = np.interp(grid, time, signal)

    # single-bin DFT
    samples = samples - np.mean(samples)
    phase = 2.0 * np.pi * np.arange(count) * periods / count
    bin_value = np.sum(samples * np.exp(-1j * phase))
    return float(2.0 * np.abs(bin_value) / count)


# ============================================================================
# Settling
# ============================================================================

def envelope(time, signal, freq, t_start, t_stop, periods=4):
    """Tone amplitude in windows of whole periods, one window ending every
    period from t_start + periods / freq to t_stop. Returns the window ends
    and the amplitudes."""
    if not (isinstance(periods, int) and periods >= 2):
        raise ValueError(f"bad window length of {periods} periods")
    if not (math.isfinite(freq) and freq > 0.0):
        raise ValueError(f"bad tone frequency {freq}")
    period = 1.0 / freq
    ends = np.arange(t_start + periods * period, t_stop + 1e-6 * period, period)
    if ends.size < 2:
        raise ValueError(f"{t_start:g} to {t_stop:g} s holds fewer than two windows")
    amplitude = np.array([tone_amplitude(time, signal, freq, end - periods * period, end) for end in ends])
    return ends, amplitude


def settling_time(ends, amplitude, after, final_window, tolerance_db, drift_db):
    """Time from `after` until the amplitude stays within tolerance_db of its
    final value, the mean over final_window (start, stop). Each window is
    dated by its end, so the figure errs long by under one window. Every
    window in final_window must lie within drift_db of the final value, or
    the run was too short to settle. Returns the time and the final value."""
    ends = _finite(ends, "window ends")
    amplitude = _finite(amplitude, "amplitude")
    _same_shape(ends, amplitude)
    if ends.ndim != 1 or np.any(np.diff(ends) <= 0.0):
        raise ValueError("window ends are not increasing")
    if np.any(amplitude <= 0.0):
        raise ValueError("amplitude is not positive everywhere")
    if not (0.0 < drift_db < tolerance_db):
        raise ValueError(f"drift bound {drift_db} dB must lie between 0 and the tolerance {tolerance_db} dB")

    start, stop = final_window
    last = (ends >= start) & (ends <= stop)
    if np.count_nonzero(last) < 2:
        raise ValueError(f"fewer than two windows end in {start:g} to {stop:g} s")
    final = float(np.mean(amplitude[last]))
    error_db = 20.0 * np.log10(amplitude / final)
    drift = float(np.max(np.abs(error_db[last])))
    if drift > drift_db:
        raise ValueError(f"the final windows move {drift:.3f} dB, more than {drift_db} dB: not settled")

    later = ends >= after
    if not np.any(later):
        raise ValueError(f"no window ends after {after:g} s")
    outside = np.flatnonzero(later & (np.abs(error_db) > tolerance_db))
    settled = int(np.flatnonzero(later)[0]) if outside.size == 0 else int(outside[-1]) + 1
    return float(ends[settled] - after), final


# ============================================================================
# Digital timing
# ============================================================================

def _logic_wave(time, signal, threshold):
    """time and signal as checked vectors, for a finite threshold."""
    time = _finite(time, "time")
    signal = _finite(signal, "signal")
    _same_shape(time, signal)
    if time.ndim != 1:
        raise ValueError("time must be a vector")
    if np.any(np.diff(time) < 0.0):
        raise ValueError("time is not monotonic")
    if not math.isfinite(threshold):
        raise ValueError("threshold must be finite")
    return time, signal


def _crossings(time, signal, threshold, rising):
    time, signal = _logic_wave(time, signal, threshold)

    before = signal[:-1]
    after = signal[1:]
    if rising:
        hits = np.nonzero((before < threshold) & (after >= threshold))[0]
    else:
        hits = np.nonzero((before > threshold) & (after <= threshold))[0]
    fraction = (threshold - before[hits]) / (after[hits] - before[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def first_crossing(time, signal, threshold, rising=True, after=0.0):
    """Interpolated time of the first crossing later than after.

    A crossing is a step from one side of threshold to the other, the
    sample that lands exactly on threshold counting as the far side.
    """
    times = _crossings(time, signal, threshold, rising)
    times = times[times > after]
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(
            f"no {direction} crossing of {threshold:g} after {after:g} s")
    return float(times[0])


def count_cycles(time, clk, start, done, threshold):
    """Number of clock rising edges from start to done.

    Let t_start be the first rising crossing of start and t_done the first
    rising crossing of done later than t_start. The result is the number of
    rising crossings of clk at times t with t_start < t <= t_done. Every
    crossing is taken upward through threshold and linearly interpolated,
    so a signal that is already high at the first sample has not risen.
    ValueError is raised when start never rises or done does not rise
    after it.
    """
    clk_edges = _crossings(time, clk, threshold, rising=True)
    t_start = first_crossing(time, start, threshold, rising=True,
                             after=-math.inf)
    t_done = first_crossing(time, done, threshold, rising=True,
                            after=t_start)
    return int(np.count_nonzero((clk_edges > t_start)
                                & (clk_edges <= t_done)))


def crossings(time, signal, threshold, rising=True, after=-math.inf,
              before=math.inf):
    """Interpolated times of the crossings in (after, before], in order.

    A crossing is taken as first_crossing takes it. ValueError for a
    window that is not a number or ends before it starts.
    """
    if math.isnan(after) or math.isnan(before) or after > before:
        raise ValueError(f"bad window {after} to {before}")
    times = _crossings(time, signal, threshold, rising)
    return times[(times > after) & (times <= before)]


def level_at(time, signal, threshold, at):
    """Logic level, 1 or 0, of the interpolated signal at time at.

    A value on threshold reads 1. ValueError when at lies outside the
    waveform.
    """
    time, signal = _logic_wave(time, signal, threshold)
    if not (math.isfinite(at) and time[0] <= at <= time[-1]):
        raise ValueError(
            f"{at:g} s lies outside the waveform, {time[0]:g} to {time[-1]:g} s")
    return int(np.interp(at, time, signal) >= threshold)


# ============================================================================
# Threshold search
# ============================================================================

def _sorted_points(points):
    cleaned = {}
    for x, d in points:
        x = float(x)
        d = float(d)
        if not (math.isfinite(x) and math.isfinite(d)):
            raise ValueError(f"non-finite point ({x}, {d})")
        if x in cleaned and cleaned[x] != d:
            raise ValueError(f"two decisions at x = {x:g}")
        cleaned[x] = d
    return sorted(cleaned.items())


def _secant_zero(x1, d1, x2, d2):
    return x1 - d1 * (x2 - x1) / (d2 - d1)


def find_flip(points):
    """Zero crossing of d(x) from the tightest bracketing pair of points.

    points holds (x, d) pairs in any order. Adjacent points (sorted by x)
    whose d values differ in sign, or touch zero, form a bracket, and the
    one with the smallest x gap is used. ValueError when none brackets.
    """
    ordered = _sorted_points(points)
    best = None
    for (x1, d1), (x2, d2) in zip(ordered, ordered[1:]):
        if d1 * d2 > 0.0:
            continue
        if best is None or x2 - x1 < best[2] - best[0]:
            best = (x1, d1, x2, d2)
    if best is None:
        raise ValueError("no pair of points brackets zero")

    x1, d1, x2, d2 = best
    if d1 == 0.0:
        return x1
    if d2 == 0.0:
        return x2
    return _secant_zero(x1, d1, x2, d2)


def decision_flip(evaluate, start=(9.0, 13.0), limits=(7.0, 15.0), resolution=0.05,
                  budget=12, first_step=None, aim=0.0, slope=None):
    """Gain in dB at which a sampled pass/fail decision flips.

    evaluate(gain) returns (balance, decision). decision is the sampled
    signal against its logic threshold, positive for a pass, and a pass
    must lie above the flip. balance is a smooth signal that crosses aim
    near the flip (the comparator's first stage); it only guides the
    search. A square-law balance is nearly linear in power gain p = 10^(g/10).

    The start gains are taken first. The anchor is then the gain where
    balance reaches aim: interpolated in power between two points whose
    balances straddle aim, or else extrapolated from the two points nearest
    to aim, or from one with slope (balance per unit of power gain).
    Without a guide, a limit is taken first. While every decision is alike,
    the search steps toward the other decision by the farther of the guide
    and a step that doubles from first_step (resolution if not given), never
    past the limits. The first bracket is aimed into once more; from there
    the search walks toward the other end in doubling steps, then halves.
    The flip is interpolated on the decision between the final bracket ends.

    Returns (flip, evaluations). ValueError for a non-finite value, a
    decision that is not monotonic in gain, no flip within the limits, or
    a bracket still wider than resolution after budget evaluations.
    """
    points = {}
    bottom, top = min(limits), max(limits)

    def run(gain):
        gain = min(max(float(gain), bottom), top)
        if gain in points:
            return gain
        if len(points) >= budget:
            raise ValueError(f"no flip within {resolution:g} dB after {budget} evaluations")
        balance, decision = (float(value) for value in evaluate(gain))
        if not (math.isfinite(balance) and math.isfinite(decision)):
            raise ValueError(f"non-finite balance or decision at {gain:g} dB")
        points[gain] = (balance, decision)
        return gain

    def bracket():
        fails = [gain for gain, (_, decision) in points.items() if decision < 0.0]
        passes = [gain for gain, (_, decision) in points.items() if decision >= 0.0]
        if fails and passes and max(fails) > min(passes):
            raise ValueError("the decision is not monotonic in gain")
        return (max(fails) if fails else None), (min(passes) if passes else None)

    def power(gain):
        return 10 ** (gain / 10)

    def guided():
        """Gain where balance reaches aim, or None without a guide."""
        below = [g for g, (b, _) in points.items() if b < aim]
        above = [g for g, (b, _) in points.items() if b >= aim]
        if below and above:
            pair = (max(below, key=lambda g: points[g][0]), min(above, key=lambda g: points[g][0]))
        elif len(points) >= 2:
            pair = sorted(points, key=lambda g: abs(points[g][0] - aim))[:2]
        else:
            pair = None
        if pair:
            g0, g1 = pair
            b0, b1 = points[g0][0], points[g1][0]
            if b1 == b0:
                return None
            target = power(g0) + (aim - b0) * (power(g1) - power(g0)) / (b1 - b0)
        elif slope:
            g0 = min(points, key=lambda g: abs(points[g][0] - aim))
            target = power(g0) + (aim - points[g0][0]) / slope
        else:
            return None
        return 10 * math.log10(min(max(target, power(bottom)), power(top)))

    for gain in start:
        run(gain)
    if guided() is None:
        low, high = bracket()
        run(bottom if low is None else top)
    anchor = guided()
    if anchor is not None:
        anchor = run(anchor)

    step = resolution if first_step is None else first_step
    interpolated = False
    while True:
        low, high = bracket()
        if low is not None and high is not None and high - low <= resolution * (1 + 1e-9):
            break
        if low is not None and high is not None and not interpolated:
            # first bracket: aim again, between its ends where they straddle aim
            interpolated = True
            if (points[low][0] - aim) * (points[high][0] - aim) < 0.0:
                inside = min(max(guided(), low + resolution / 2), high - resolution / 2)
                if inside not in points:
                    anchor = run(inside)
                    step = resolution if first_step is None else first_step
                    continue
        if low is None or high is None:
            # one-sided: walk on from the outermost point toward the other decision
            edge = max(points) if low is not None else min(points)
            if edge in (bottom, top):
                raise ValueError(f"no flip between {bottom:g} and {top:g} dB")
            aimed = guided()
            if low is not None:
                anchor = run(max(edge + step, aimed if aimed is not None else bottom))
            else:
                anchor = run(min(edge - step, aimed if aimed is not None else top))
            step *= 2
        elif anchor in (low, high) and step < (high - low) / 2:
            anchor = run(anchor + step if anchor == low else anchor - step)
            step *= 2
        else:
            run((low + high) / 2)

    decision_low, decision_high = points[low][1], points[high][1]
    flip = low - decision_low * (high - low) / (decision_high - decision_low)
    return flip, len(points)


# ============================================================================
# Gain
# ============================================================================

def gain_db(vout_complex, vin_complex):
    """Voltage gain 20 log10 |vout / vin| in dB, elementwise."""
    vout = _finite(vout_complex, "vout", complex)
    vin = _finite(vin_complex, "vin", complex)
    _same_shape(vout, vin)
    if np.any(vin == 0.0) or np.any(vout == 0.0):
        raise ValueError("zero voltage, gain in dB is not finite")
    gain = 20.0 * np.log10(np.abs(vout / vin))
    return float(gain) if gain.ndim == 0 else gain


def band_max_db(freq, values_db, f_low, f_high):
    """Largest value over [f_low, f_high], edges included."""
    mask = _band_mask(freq, f_low, f_high)
    values = _finite(values_db, "values")
    _same_shape(mask, values)
    return float(np.max(values[mask]))


def band_min_db(freq, values_db, f_low, f_high):
    """Smallest value over [f_low, f_high], edges included."""
    mask = _band_mask(freq, f_low, f_high)
    values = _finite(values_db, "values")
    _same_shape(mask, values)
    return float(np.min(values[mask]))


# ============================================================================
# Report
# ============================================================================

def print_figures(figures):
    """Print one 'name = value' line per figure, all checked first."""
    lines = []
    for name, value in figures.items():
        if not isinstance(name, str) or not name or any(
                character.isspace() for character in name):
            raise ValueError(f"bad figure name {name!r}")
        if isinstance(value, (str, bytes, bool, np.bool_)) \
                or np.ndim(value) != 0 or np.iscomplexobj(value):
            raise ValueError(f"figure {name} is not a scalar number")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"figure {name} is not a number: {value!r}") \
                from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is {number}")
        lines.append(f"{name} = {number:.6g}")
    for line in lines:
        print(line)
