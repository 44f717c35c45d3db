"""Measurements on Kotix simulation results: P1dB, PAE, IMD3, stability, kicks and spurs, stress, detector error."""

import math
import re

import numpy as np


class MeasureError(ValueError):
    """Input that a measurement cannot use: missing, empty, garbled or out of range."""


def _array(values, name, minimum=1):
    try:
        data = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers ({error})") from None
    if data.ndim != 1 or data.size < minimum:
        raise MeasureError(f"{name}: needs at least {minimum} values, got {data.size}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{name}: holds nan or inf")
    return data


def db10(ratio):
    return 10 * math.log10(ratio)


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power must be positive, got {watts}")
    return 10 * math.log10(watts / 1e-3)


# Envelope

def cycle_phasors(time, signal, frequency, cycles_per_window=1, points=64):
    """Complex amplitude of signal at frequency over consecutive whole-cycle windows.

    Returns (window centre times, phasors). The waveform is first put on a uniform
    grid, since ngspice's time steps are not.
    """
    time = _array(time, "time", 16)
    signal = _array(signal, "signal", 16)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    period = cycles_per_window / frequency
    count = int((time[-1] - time[0]) / period)
    if count < 1:
        raise MeasureError("the record is shorter than one window")
    grid_step = period / points
    centres, phasors = [], []
    offsets = (np.arange(points) + 0.5) * grid_step
    for index in range(count):
        start = time[0] + index * period
        grid = start + offsets
        values = np.interp(grid, time, signal)
        phasors.append(2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid)))
        centres.append(start + period / 2)
    return np.array(centres), np.array(phasors)


def window_means(time, signal, period):
    """Mean of signal over consecutive windows of one period (DC current, say)."""
    time = _array(time, "time", 2)
    signal = _array(signal, "signal", 2)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    count = int((time[-1] - time[0]) / period)
    if count < 1:
        raise MeasureError("the record is shorter than one window")
    means = []
    for index in range(count):
        start = time[0] + index * period
        grid = np.linspace(start, start + period, 65)
        values = np.interp(grid, time, signal)
        means.append(np.trapezoid(values, grid) / period)
    return np.array(means)


def envelope_delay(centres, source, output, final_windows):
    """Group delay of the envelope from source to output, from the response to the source's start.

    centres are equally spaced window times, source and output the phasors from
    the start of the record into a flat hold; the last final_windows give the
    settled values. The delay is the real part of the area above each
    normalised step response, output less source.
    """
    centres = _array(centres, "window centres", final_windows + 2)
    steps = np.diff(centres)
    if np.any(steps <= 0) or np.max(np.abs(steps - steps.mean())) > 1e-6 * steps.mean():
        raise MeasureError("window centres must be equally spaced")
    areas = []
    for name, values in (("source", source), ("output", output)):
        data = np.asarray(values, dtype=complex)
        if data.shape != centres.shape or not np.all(np.isfinite(data)):
            raise MeasureError(f"{name}: needs one finite phasor for each window")
        settled = np.mean(data[-final_windows:])
        if abs(settled) == 0:
            raise MeasureError(f"{name}: no signal in the settled windows")
        areas.append(np.sum(1 - data / settled) * steps.mean())
    return float(np.real(areas[1] - areas[0]))


class RampWindows:
    """A ramped-envelope run cut into carrier windows, with the output aligned to the input.

    pin is the available input power (dBm) one envelope delay before each
    window, pout the delivered output power (dBm) and phase the output's phase
    against the source's (rad, unwrapped). The reference gain and its spread
    come from the last settle seconds of the low hold.
    """

    def __init__(self, time, source, output, frequency, low_hold, window_cycles=2, settle=10e-9, load=50.0):
        self.period = window_cycles / frequency
        centres, source_phasors = cycle_phasors(time, source, frequency, window_cycles)
        _, output_phasors = cycle_phasors(time, output, frequency, window_cycles)
        self.centres, self.source, self.output = centres, source_phasors, output_phasors

        available = np.abs(source_phasors) ** 2 / (8 * load)
        delivered = np.abs(output_phasors) ** 2 / (2 * load)
        pin = 10 * np.log10(np.maximum(available, 1e-30) / 1e-3)
        self.pout = 10 * np.log10(np.maximum(delivered, 1e-30) / 1e-3)

        # reference gain and envelope delay from the low hold
        hold = centres + self.period / 2 <= low_hold
        settled = hold & (centres > low_hold - settle)
        if settled.sum() < 4:
            raise MeasureError("the low hold is too short for a reference")
        self.reference_db = float(np.mean((self.pout - pin)[settled]))
        self.settle_db = float(np.ptp((self.pout - pin)[settled]))
        self.delay = envelope_delay(centres[hold], source_phasors[hold], output_phasors[hold], int(settled.sum()))

        # Each output window answers the input one envelope delay earlier. Without
        # this the up-ramp reads low by the ramp's slope times the delay.
        self.lag = centres - self.delay
        self.pin = np.interp(self.lag, centres, pin)
        source_phase = np.unwrap(np.angle(source_phasors))
        self.phase = np.unwrap(np.angle(output_phasors)) - np.interp(self.lag, centres, source_phase)

    def between(self, start, stop):
        """Windows whose input lies inside (start, stop), a window clear of each end."""
        return (self.lag > start + self.period) & (self.lag < stop - self.period)


# Compression

def p1db(input_dbm, output_dbm, small_signal_points=5, reference_gain_db=None):
    """Output power at 1 dB gain compression, from a sweep ordered by input power.

    The small-signal gain is reference_gain_db if given, else the mean of the
    first points. Returns (output P1dB in dBm, input P1dB in dBm, small-signal
    gain in dB).
    """
    if reference_gain_db is not None:
        small_signal_points = 1
    pin = _array(input_dbm, "input power", small_signal_points + 2)
    pout = _array(output_dbm, "output power", small_signal_points + 2)
    if pin.size != pout.size:
        raise MeasureError("input and output powers differ in length")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input power must rise strictly")
    gain = pout - pin
    if reference_gain_db is None:
        linear = float(np.mean(gain[:small_signal_points]))
    else:
        linear = float(_array([reference_gain_db], "reference gain")[0])
    compression = linear - gain
    if compression[0] >= 1.0:
        raise MeasureError(f"the sweep starts {compression[0]:.2f} dB below the reference gain")
    beyond = np.nonzero(compression >= 1.0)[0]
    beyond = beyond[beyond >= small_signal_points]
    if beyond.size == 0:
        raise MeasureError(f"the sweep never compresses by 1 dB (at most {compression.max():.2f} dB)")
    upper = int(beyond[0])
    lower = upper - 1
    share = (1.0 - compression[lower]) / (compression[upper] - compression[lower])
    input_point = pin[lower] + share * (pin[upper] - pin[lower])
    output_point = pout[lower] + share * (pout[upper] - pout[lower])
    return float(output_point), float(input_point), linear


def pae_percent(output_w, input_w, supply_w):
    """Power-added efficiency in percent."""
    if supply_w <= 0:
        raise MeasureError(f"supply power must be positive, got {supply_w}")
    if output_w < 0 or input_w < 0:
        raise MeasureError("RF powers must not be negative")
    return 100 * (output_w - input_w) / supply_w


def hysteresis_db(up_input_dbm, up_gain_db, down_input_dbm, down_gain_db, low, high):
    """Largest gain difference, down-ramp against up-ramp, at equal input from low to high dBm."""
    up_x, up_y = _array(up_input_dbm, "up input"), _array(up_gain_db, "up gain")
    down_x, down_y = _array(down_input_dbm, "down input"), _array(down_gain_db, "down gain")
    if up_x.size != up_y.size or down_x.size != down_y.size:
        raise MeasureError("ramp inputs and gains differ in length")
    order_up, order_down = np.argsort(up_x), np.argsort(down_x)
    grid = np.linspace(low, high, 41)
    for x in (up_x, down_x):
        if x.min() > low or x.max() < high:
            raise MeasureError(f"a ramp does not span {low} to {high} dBm")
    up = np.interp(grid, up_x[order_up], up_y[order_up])
    down = np.interp(grid, down_x[order_down], down_y[order_down])
    return float(np.max(np.abs(down - up)))


# Two-tone

def tone_power(time, signal, frequency):
    """Power of one tone into 1 ohm peak-referred (|A|^2/2), by projection over the record."""
    time = _array(time, "time", 16)
    signal = _array(signal, "signal", 16)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    return abs(2 * np.mean(signal * np.exp(-2j * np.pi * frequency * time))) ** 2 / 2


def imd3_dbc(time, signal, low, high):
    """Worse of the two third-order products against the weaker tone, in dBc.

    time must be uniform and span a whole number of periods of the tone spacing.
    """
    time = _array(time, "time", 64)
    steps = np.diff(time)
    if np.max(np.abs(steps - steps.mean())) > 1e-6 * steps.mean():
        raise MeasureError("imd3 needs a uniform time grid")
    if not 0 < low < high:
        raise MeasureError("tones must be positive and given low then high")
    span = time[-1] - time[0] + steps.mean()
    cycles = span * (high - low)
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise MeasureError("the record must hold whole periods of the tone spacing")
    powers = {f: tone_power(time, signal, f) for f in (low, high, 2 * low - high, 2 * high - low)}
    carrier = min(powers[low], powers[high])
    product = max(powers[2 * low - high], powers[2 * high - low])
    if carrier <= 0:
        raise MeasureError("no tone in the record")
    return db10(max(product, 1e-30) / carrier)


# Stability

def rollett(s11, s12, s21, s22):
    """Rollett K and |Delta| for each frequency."""
    parts = []
    for name, values in (("s11", s11), ("s12", s12), ("s21", s21), ("s22", s22)):
        data = np.asarray(values, dtype=complex)
        if data.ndim != 1 or data.size == 0 or not np.all(np.isfinite(data)):
            raise MeasureError(f"{name}: needs finite complex values")
        parts.append(data)
    if len({part.size for part in parts}) != 1:
        raise MeasureError("S-parameters differ in length")
    s11, s12, s21, s22 = parts
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    if np.any(product == 0):
        raise MeasureError("S12*S21 is zero, so K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * product)
    return k, np.abs(delta)


# Kicks and spurs

def _span(time, signal, start, stop, minimum):
    time = _array(time, "time", minimum)
    signal = _array(signal, "signal", minimum)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < minimum:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds {inside.sum()} points, {minimum} needed")
    return time[inside], signal[inside]


def _weights(time):
    """Trapezoid weights, so that sums over uneven time steps approximate integrals."""
    steps = np.diff(time)
    weights = np.zeros(time.size)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def harmonic_residual(time, signal, start, stop, frequency=None, highest=10e9, drift=False):
    """What is left of signal from start to stop after a least-squares fit of an offset, a slope
    and every harmonic of frequency up to highest.

    With drift, each harmonic may also change linearly in amplitude over the
    window. Returns (times, residual, weights, fitted harmonic phasors with the
    fundamental first; empty without a frequency).
    """
    count = 0
    if frequency is not None:
        if not frequency > 0 or not highest >= frequency:
            raise MeasureError(f"bad drive frequency {frequency} or highest harmonic {highest}")
        count = int(highest / frequency + 1e-9)
    columns_each = 4 if drift else 2
    time, signal = _span(time, signal, start, stop, 4 * (2 + columns_each * count) + 8)
    centre = (time[0] + time[-1]) / 2
    ramp = (time - centre) / (time[-1] - time[0])
    columns = [np.ones(time.size), ramp]
    for order in range(1, count + 1):
        phase = 2 * np.pi * order * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
        if drift:
            columns += [ramp * np.cos(phase), ramp * np.sin(phase)]
    basis = np.column_stack(columns)
    weights = _weights(time)
    root = np.sqrt(weights)
    coefficients, *_ = np.linalg.lstsq(basis * root[:, None], signal * root, rcond=None)
    residual = signal - basis @ coefficients
    phasors = np.array([coefficients[2 + columns_each * index] - 1j * coefficients[3 + columns_each * index]
                        for index in range(count)])
    return time, residual, weights, phasors


def cubic_at(time, signal, points):
    """signal at points by the cubic through the four nearest samples.

    Linear interpolation on ngspice's 20 ps steps misses a 1.95 GHz drive by
    0.75 %, which would swamp a small residual; the cubic's error is below 0.01 %.
    """
    index = np.clip(np.searchsorted(time, points) - 2, 0, time.size - 4)
    nodes = index[:, None] + np.arange(4)[None, :]
    x, y = time[nodes], signal[nodes]
    result = np.zeros(len(points))
    for one in range(4):
        term = y[:, one].copy()
        for other in range(4):
            if other != one:
                term *= (points - x[:, other]) / (x[:, one] - x[:, other])
        result += term
    return result


def period_residual(time, signal, period):
    """signal less itself one period earlier, which cancels the drive and every harmonic of it.

    Returns (times, residual) from one period into the record. A tone at f is
    scaled by 2|sin(pi f period)|.
    """
    time = _array(time, "time", 16)
    signal = _array(signal, "signal", 16)
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    if not period > 0 or time[-1] - time[0] <= period:
        raise MeasureError(f"bad period {period} for a record of {time[-1] - time[0]:.4g} s")
    later = time >= time[0] + period
    return time[later], signal[later] - cubic_at(time, signal, time[later] - period)


def residual_rms(time, signal, start, stop, period=None):
    """RMS over the window of what is not the drive: the one-period residual with a drive's
    period, else what an offset and a slope leave."""
    if period is None:
        time, residual, weights, _ = harmonic_residual(time, signal, start, stop)
    else:
        time, residual = _span(*period_residual(time, signal, period), start, stop, 16)
        weights = _weights(time)
    return float(np.sqrt(np.sum(weights * residual ** 2) / np.sum(weights)))


def decay_ratio(time, signal, early, late, period=None):
    """RMS residual in the late window over that in the early one, each a (start, stop) pair.

    Windows of equal length see a steady ring scaled alike, so it reads 1.
    With a period, the early window must start a period after the kick ends.
    """
    first = residual_rms(time, signal, *early, period)
    if first == 0:
        raise MeasureError("nothing is left in the early window")
    return residual_rms(time, signal, *late, period) / first


def blackman_harris(position):
    """Four-term Blackman-Harris window at positions 0 to 1."""
    angle = 2 * np.pi * np.asarray(position)
    return 0.35875 - 0.48829 * np.cos(angle) + 0.14128 * np.cos(2 * angle) - 0.01168 * np.cos(3 * angle)


def spur_dbc(time, signal, frequency, start, stop, highest=10e9, guard_bins=4):
    """Largest tone that is neither DC nor a harmonic of frequency, against the fundamental.

    The drive's harmonics are fitted out first (with a linear drift), then the
    residual's Blackman-Harris spectrum is searched up to highest, away from
    each harmonic by guard_bins over the window's length. Returns (dBc, Hz).
    """
    time, residual, weights, phasors = harmonic_residual(time, signal, start, stop, frequency, highest, drift=True)
    carrier = abs(phasors[0])
    if carrier == 0:
        raise MeasureError("no carrier in the window")
    span = time[-1] - time[0]
    taper = weights * blackman_harris((time - time[0]) / span)
    grid = np.arange(0, highest, 0.25 / span)
    harmonics = np.arange(0, int(highest / frequency) + 2) * frequency
    away = np.min(np.abs(grid[:, None] - harmonics[None, :]), axis=1) > guard_bins / span
    grid = grid[away]
    if grid.size == 0:
        raise MeasureError("no frequency to search between the harmonics")
    amplitudes = []
    for chunk in np.array_split(grid, max(1, grid.size // 256)):
        amplitudes.append(np.abs(np.exp(-2j * np.pi * np.outer(chunk, time)) @ (taper * residual)))
    amplitudes = 2 * np.concatenate(amplitudes) / np.sum(taper)
    worst = int(np.argmax(amplitudes))
    return 20 * math.log10(max(amplitudes[worst], 1e-30) / carrier), float(grid[worst])


# Stress

RATINGS = {"thin": 1.65, "thick": 3.3, "junction": 12.0}


def device_rating(model, length):
    """Rated voltage of a MOS device's oxide pairs (gate, drain, source) and of its junctions.

    Thick-oxide devices keep 3.3 V only at L of 0.6 um or more (nmos) or 0.5 um
    (pmos); shorter ones are held to the thin-oxide rating.
    """
    kind = model.lower()
    if "_lv_" in kind:
        oxide = RATINGS["thin"]
    elif "_hv_" in kind:
        minimum = 0.6e-6 if "nmos" in kind else 0.5e-6
        oxide = RATINGS["thick"] if length >= minimum - 1e-12 else RATINGS["thin"]
    else:
        raise MeasureError(f"no rating for model {model}")
    return oxide, RATINGS["junction"]


def stress_ratios(devices, voltage):
    """Worst terminal-pair voltage over its rating, for each device.

    devices: {name: (model, length, (drain, gate, source, bulk))}; voltage(node)
    returns that node's waveform (0 for ground). Gate-drain, gate-source,
    drain-source and gate-bulk are oxide pairs; drain-bulk and source-bulk are
    junctions.
    """
    if not devices:
        raise MeasureError("no devices to rate")
    ratios = {}
    for name, (model, length, nodes) in devices.items():
        if len(nodes) != 4:
            raise MeasureError(f"{name}: needs drain, gate, source and bulk")
        oxide, junction = device_rating(model, length)
        drain, gate, source, bulk = (np.asarray(voltage(node), dtype=float) for node in nodes)
        pairs = [(gate - drain, oxide), (gate - source, oxide), (drain - source, oxide), (gate - bulk, oxide),
                 (drain - bulk, junction), (source - bulk, junction)]
        ratios[name] = max(float(np.max(np.abs(difference))) / rating for difference, rating in pairs)
    return ratios


def stress_trace(devices, voltage):
    """Worst terminal-pair voltage over its rating at each time point, over every device and pair.

    Takes the same arguments as stress_ratios; returns one ratio for each sample of the waveforms.
    """
    if not devices:
        raise MeasureError("no devices to rate")
    worst = None
    for name, (model, length, nodes) in devices.items():
        if len(nodes) != 4:
            raise MeasureError(f"{name}: needs drain, gate, source and bulk")
        oxide, junction = device_rating(model, length)
        drain, gate, source, bulk = (np.asarray(voltage(node), dtype=float) for node in nodes)
        if len({drain.shape, gate.shape, source.shape, bulk.shape} | ({worst.shape} if worst is not None else set())) != 1:
            raise MeasureError(f"{name}: waveforms differ in length")
        pairs = [(gate - drain, oxide), (gate - source, oxide), (drain - source, oxide), (gate - bulk, oxide),
                 (drain - bulk, junction), (source - bulk, junction)]
        for difference, rating in pairs:
            ratio = np.abs(difference) / rating
            worst = ratio if worst is None else np.maximum(worst, ratio)
    return worst


def first_crossing(levels, values, threshold):
    """The level at which values, read in order, first reach threshold, interpolated; None if they never do."""
    levels = _array(levels, "levels", 2)
    values = _array(values, "values", 2)
    if levels.size != values.size:
        raise MeasureError("levels and values differ in length")
    above = np.nonzero(values >= threshold)[0]
    if above.size == 0:
        return None
    index = int(above[0])
    if index == 0:
        raise MeasureError(f"the values start at or past {threshold}")
    share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))


_MOS_LINE = re.compile(r"^\s*(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.I)


def mos_devices(listing):
    """The MOS devices of an expanded ngspice listing: {name: (model, L, (d, g, s, b))}."""
    found = {}
    for line in listing.splitlines():
        match = _MOS_LINE.match(re.sub(r"^\s*\d+\s*:\s*", "", line))
        if not match or "psp" not in match[6].lower():
            continue
        length = re.search(r"\bl\s*=\s*([0-9.eE+-]+)", match[7])
        if not length:
            raise MeasureError(f"no L on the device line: {line.strip()[:120]}")
        found[match[1].lower()] = (match[6].lower(), float(length[1]), tuple(node.lower() for node in match.group(2, 3, 4, 5)))
    return found


# Detector

def detector_errors_db(true_dbm, difference_v, k_w_per_v):
    """Error in dB of the detected power k*(VDET - VDREF) against the true power, point by point."""
    true = _array(true_dbm, "true power")
    difference = _array(difference_v, "detector difference")
    if true.size != difference.size:
        raise MeasureError("true powers and detector readings differ in length")
    if k_w_per_v == 0 or not math.isfinite(k_w_per_v):
        raise MeasureError(f"bad detector gain {k_w_per_v}")
    detected = k_w_per_v * difference
    if np.any(detected <= 0):
        raise MeasureError("the detector reads zero or negative power")
    return 10 * np.log10(detected / 1e-3) - true


def detector_error_db(true_dbm, difference_v, k_w_per_v):
    """Largest absolute detector error in dB over the points."""
    return float(np.max(np.abs(detector_errors_db(true_dbm, difference_v, k_w_per_v))))


# ngspice output

def _wrdata_table(path, width, names):
    """The numbers of an ngspice wrdata file, checked to hold width columns for each name."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != width * len(names):
        raise MeasureError(f"{path}: expected {width * len(names)} columns, got {data.shape[1] if data.ndim == 2 else 0}")
    return data


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (x, y pairs for each vector) as {name: array}, with 'x' the sweep."""
    data = _wrdata_table(path, 2, names)
    columns = {"x": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def read_wrdata_complex(path, names):
    """An ngspice wrdata file of complex vectors (x, real, imaginary for each) as {name: array}, with 'x'."""
    data = _wrdata_table(path, 3, names)
    columns = {"x": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return columns


def read_printed(path, names):
    """Values that an ngspice print wrote to a file, one "name = value" a line, as {name: float}."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    found = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    return values


def read_raw(path):
    """An ngspice binary raw file of real data, as {vector name: array}. Node names lose their v( )."""
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = blob[:marker].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^(No\. Variables|No\. Points|Flags):\s*(.*)$", header))
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path} holds complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has no variable or point count") from None
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", header.split("Variables:", 2)[-1])
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variable names for {count} variables")
    body = blob[marker + 8:]
    if len(body) < 8 * count * points:
        raise MeasureError(f"{path} is cut short")
    data = np.frombuffer(body[:8 * count * points], dtype="<f8")
    if data.size < count * points:
        raise MeasureError(f"{path} is cut short")
    table = data[:count * points].reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        plain = re.sub(r"^v\((.*)\)$", r"\1", name.lower())
        vectors[plain] = table[:, index]
    return vectors
