"""Envelope model of the Kotix driver, fitted from the ramp, and the figures read from it."""

import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial
from scipy import optimize
from scipy import signal as dsp

from kotix import measure


class ModelError(measure.MeasureError):
    """A model that cannot be fitted, or driven to the power asked of it."""


# Input checks

def _real(values, name, minimum=1):
    try:
        return measure._array(values, name, minimum)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def _complex(values, name, minimum=1):
    try:
        data = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name}: not numbers ({error})") from None
    if data.ndim != 1 or data.size < minimum:
        raise ModelError(f"{name}: needs at least {minimum} values, got {data.size}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{name}: holds nan or inf")
    return data


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise ModelError(f"{name}: must be {'positive and ' if positive else ''}finite, got {value!r}")
    return number


def _dbm(power_mw):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power_mw)


# Static nonlinearity

@dataclass(eq=False)
class Nonlinearity:
    """y = x * sum_k c_k (|x|^2)^k, where |x|^2 is the envelope power in mW.

    Past top_mw, the highest input power of the fit, the output keeps the amplitude
    and phase it has at top_mw: a hard limiter, so that the polynomial never folds
    back where it had no data.
    """

    coefficients: np.ndarray
    top_mw: float

    def __post_init__(self):
        self.coefficients = _complex(self.coefficients, "coefficients")
        if self.coefficients[0] == 0:
            raise ModelError("the small-signal gain c_0 is zero")
        self.top_mw = _number(self.top_mw, "top_mw", positive=True)

    def __call__(self, envelope):
        x = np.asarray(envelope, dtype=complex)
        if not np.all(np.isfinite(x)):
            raise ModelError("envelope holds nan or inf")
        power = np.abs(x) ** 2
        beyond = power > self.top_mw

        # past the top, x keeps its phase and takes the top's amplitude
        x = np.where(beyond, x * np.sqrt(self.top_mw / np.where(beyond, power, 1)), x)
        return x * polynomial.polyval(np.minimum(power, self.top_mw), self.coefficients)

    def _gain(self, input_dbm):
        x = np.sqrt(10 ** (_real(np.atleast_1d(input_dbm), "input power") / 10))
        return self(x) / x

    def gain_db(self, input_dbm):
        return 20 * np.log10(np.abs(self._gain(input_dbm)))

    def phase_deg(self, input_dbm):
        """AM-PM: output phase against the small-signal phase."""
        return np.degrees(np.angle(self._gain(input_dbm) / self.coefficients[0]))

    @property
    def small_signal_gain_db(self):
        return 20 * math.log10(abs(self.coefficients[0]))


SMALL_SIGNAL_POINTS = 5


def fit(input_dbm, output_dbm, phase_rad, order=4, compression_db=4.0):
    """Nonlinearity of the given order fitted to a ramp by least squares on the complex gain.

    input_dbm must rise; phase_rad is output less input phase, offset or wrapped.
    The fit takes the points up to the first whose gain has fallen compression_db
    below the small-signal gain (the mean of the first five points), or all of
    them if none has.
    """
    pin = _real(input_dbm, "input power", SMALL_SIGNAL_POINTS)
    pout = _real(output_dbm, "output power", SMALL_SIGNAL_POINTS)
    phase = _real(phase_rad, "phase", SMALL_SIGNAL_POINTS)
    if not pin.size == pout.size == phase.size:
        raise ModelError(f"input power, output power and phase differ in length "
                         f"({pin.size}, {pout.size}, {phase.size})")
    if np.any(np.diff(pin) <= 0):
        raise ModelError("input power must rise strictly")
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 0:
        raise ModelError(f"order must be a whole number from 0, got {order!r}")
    compression_db = _number(compression_db, "compression_db", positive=True)

    # a wrapped or offset phase needs no unwrapping: it enters only through exp(j phase)
    power = 10 ** (pin / 10)
    gain_db = pout - pin
    gain = 10 ** (gain_db / 20) * np.exp(1j * phase)

    # fit limit
    compression = np.mean(gain_db[:SMALL_SIGNAL_POINTS]) - gain_db
    past = np.nonzero(compression >= compression_db)[0]
    count = int(past[0]) + 1 if past.size else pin.size
    needed = 2 * (order + 1)
    if count < needed:
        raise ModelError(f"{count} ramp points up to {compression_db:g} dB compression, "
                         f"order {order} needs {needed}")

    # least squares in p / top, which keeps the columns alike
    top = power[count - 1]
    basis = np.vander(power[:count] / top, order + 1, increasing=True)
    scaled, _, rank, _ = np.linalg.lstsq(basis, gain[:count], rcond=None)
    if rank < order + 1:
        raise ModelError(f"the ramp points cannot set {order + 1} coefficients (rank {rank})")
    return Nonlinearity(scaled / top ** np.arange(order + 1), top)


def p1db(model, reference_gain_db=None):
    """Output and input 1 dB compression points of model in dBm, read by measure.p1db on a 0.01 dB grid.

    The reference is the model's small-signal gain unless given.
    """
    if reference_gain_db is None:
        reference_gain_db = model.small_signal_gain_db
    top = 10 * math.log10(model.top_mw)
    pin = np.arange(top - 60, top + 60, 0.01)
    output, input_point, _ = measure.p1db(pin, pin + model.gain_db(pin), reference_gain_db=reference_gain_db)
    return output, input_point


# Drive to a target

SCAN_DBM = np.arange(-80.0, 41.0)


def _drive(model, envelope):
    output = _complex(model(envelope), "model output")
    if output.size != envelope.size:
        raise ModelError(f"the model returned {output.size} samples for {envelope.size}")
    return output


def _input_for(output_dbm, target_dbm, what):
    """Lowest input in dBm at which output_dbm(input) reaches target_dbm: a 1 dB scan, then brentq."""
    target_dbm = _number(target_dbm, what)
    highest = -math.inf
    previous = None
    for level in SCAN_DBM:
        reached = output_dbm(level)
        if reached >= target_dbm:
            if previous is None:
                raise ModelError(f"the model gives {reached:.2f} dBm {what} already at {level:g} dBm input")
            return optimize.brentq(lambda p: output_dbm(p) - target_dbm, previous, level, xtol=1e-6)
        highest = max(highest, reached)
        previous = level
    raise ModelError(f"the model cannot reach {target_dbm:g} dBm {what}: "
                     f"at most {highest:.2f} dBm up to {SCAN_DBM[-1]:g} dBm input")


# Two tones

TONE_SAMPLES = 256


def _tones(model, tone_dbm):
    """Complex amplitudes of the lower and upper tones and third-order products, for tone_dbm in each tone."""
    angle = 2 * np.pi * np.arange(TONE_SAMPLES) / TONE_SAMPLES
    x = math.sqrt(10 ** (tone_dbm / 10)) * 2 * np.cos(angle)
    spectrum = np.fft.fft(_drive(model, x)) / TONE_SAMPLES
    return spectrum[[-1, 1, -3, 3]]


def two_tone(model, tone_output_dbm=6.0):
    """IMD3 of model with two equal tones driven so that the weaker output tone is tone_output_dbm.

    The record is one period of the envelope, with the tones at its bins -1 and +1
    and the products at -3 and +3. As in measure.imd3_dbc, both products are
    read against the weaker tone.
    """
    def weaker_dbm(tone_dbm):
        return _dbm(np.min(np.abs(_tones(model, tone_dbm)[:2]) ** 2))

    tone_dbm = _input_for(weaker_dbm, tone_output_dbm, "per tone")
    lower, upper, product_lower, product_upper = np.abs(_tones(model, tone_dbm)) ** 2
    carrier = min(lower, upper)
    lower_dbc = measure.db10(max(product_lower, 1e-30) / carrier)
    upper_dbc = measure.db10(max(product_upper, 1e-30) / carrier)
    return {"input_dbm": tone_dbm, "output_dbm": float(_dbm(carrier)),
            "imd3_lower_dbc": lower_dbc, "imd3_upper_dbc": upper_dbc, "imd3_dbc": max(lower_dbc, upper_dbc)}


# 16-QAM

def rrc_taps(rolloff, samples_per_symbol, span_symbols):
    """Root-raised-cosine taps over span_symbols symbols, unit energy."""
    rolloff = _number(rolloff, "rolloff", positive=True)
    if rolloff > 1:
        raise ModelError(f"rolloff must be at most 1, got {rolloff}")
    for value, name in ((samples_per_symbol, "samples_per_symbol"), (span_symbols, "span_symbols")):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 2:
            raise ModelError(f"{name} must be a whole number from 2, got {value!r}")

    # time in symbols
    length = samples_per_symbol * span_symbols
    t = (np.arange(length + 1) - length / 2) / samples_per_symbol
    beta = rolloff
    with np.errstate(divide="ignore", invalid="ignore"):
        taps = ((np.sin(np.pi * t * (1 - beta)) + 4 * beta * t * np.cos(np.pi * t * (1 + beta)))
                / (np.pi * t * (1 - (4 * beta * t) ** 2)))

    # 0/0 at t = 0 and t = 1/(4 beta): their limits
    taps[np.isclose(t, 0)] = 1 - beta + 4 * beta / np.pi
    taps[np.isclose(np.abs(t), 1 / (4 * beta))] = beta / math.sqrt(2) * (
        (1 + 2 / np.pi) * math.sin(np.pi / (4 * beta)) + (1 - 2 / np.pi) * math.cos(np.pi / (4 * beta)))
    return taps / math.sqrt(np.sum(taps ** 2))


QAM16_LEVELS = np.array([-3.0, -1.0, 1.0, 3.0])


def qam16_symbols(count, seed):
    """count 16-QAM symbols from numpy's default generator, unit average power."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ModelError(f"count must be a whole number from 1, got {count!r}")
    rng = np.random.default_rng(seed)
    in_phase = QAM16_LEVELS[rng.integers(0, 4, count)]
    quadrature = QAM16_LEVELS[rng.integers(0, 4, count)]
    return (in_phase + 1j * quadrature) / math.sqrt(10)


def qam16_signal(symbol_rate=8e6, rolloff=0.25, samples_per_symbol=16, count=4096, seed=1, span_symbols=32):
    """Root-raised-cosine 16-QAM envelope of unit average power, and its sample rate.

    The filter runs circularly over the record, so the record repeats seamlessly
    and a response can later be applied to it by FFT. We take 32 symbols of
    filter: cut at 16, its skirt leaves the signal's own ACLR at -47 dBc.
    """
    symbol_rate = _number(symbol_rate, "symbol_rate", positive=True)
    taps = rrc_taps(rolloff, samples_per_symbol, span_symbols)
    symbols = qam16_symbols(count, seed)
    size = count * samples_per_symbol
    if size < taps.size:
        raise ModelError(f"{count} symbols are fewer than the filter's span of {span_symbols}")

    impulses = np.zeros(size, dtype=complex)
    impulses[::samples_per_symbol] = symbols
    kernel = np.zeros(size)
    kernel[:taps.size] = taps
    kernel = np.roll(kernel, -(taps.size // 2))
    envelope = np.fft.ifft(np.fft.fft(impulses) * np.fft.fft(kernel))
    return envelope / math.sqrt(np.mean(np.abs(envelope) ** 2)), symbol_rate * samples_per_symbol


# ACLR

def aclr_dbc(envelope, sample_rate, channel_hz=10e6, offset_hz=10e6):
    """Power in the lower and upper adjacent channels against the main channel, in dBc.

    Welch periodogram with a Blackman-Harris window, segments of the power of
    two at or below an eighth of the record, half overlapped.
    """
    envelope = _complex(envelope, "envelope", 1024)
    sample_rate = _number(sample_rate, "sample_rate", positive=True)
    channel_hz = _number(channel_hz, "channel_hz", positive=True)
    offset_hz = _number(offset_hz, "offset_hz", positive=True)
    if offset_hz < channel_hz:
        raise ModelError(f"adjacent channels {offset_hz:g} Hz out overlap the {channel_hz:g} Hz main channel")
    if offset_hz + channel_hz / 2 > sample_rate / 2:
        raise ModelError(f"the adjacent channels reach past half the sample rate of {sample_rate:g} Hz")

    segment = 2 ** int(math.log2(envelope.size / 8))
    resolution = sample_rate / segment
    if channel_hz < 32 * resolution:
        raise ModelError(f"a {envelope.size}-sample record resolves {resolution:g} Hz, too coarse for the channel")
    frequency, density = dsp.welch(envelope, sample_rate, window="blackmanharris", nperseg=segment,
                                   detrend=False, return_onesided=False, scaling="density")
    order = np.argsort(frequency)
    frequency, density = frequency[order], density[order]

    def channel_power(centre):
        inside = np.abs(frequency - centre) <= channel_hz / 2 + 1e-6 * resolution
        return np.trapezoid(density[inside], frequency[inside])

    main = channel_power(0.0)
    if main <= 0:
        raise ModelError("no power in the main channel")
    return measure.db10(channel_power(-offset_hz) / main), measure.db10(channel_power(offset_hz) / main)


def aclr(model, average_output_dbm=8.0, signal=None, response=None):
    """ACLR of model at the given average output power.

    signal is an (envelope, sample rate) pair, qam16_signal() unless given, and is
    scaled to the drive that gives average_output_dbm. response, if given, takes
    offsets from the carrier in Hz and returns the in-channel response, 1 at the
    carrier; it filters the signal ahead of the nonlinearity. input_dbm is the
    average input ahead of that filter, and floor_dbc the signal's own ACLR.
    """
    try:
        envelope, sample_rate = qam16_signal() if signal is None else signal
    except (TypeError, ValueError):
        raise ModelError("signal must be an (envelope, sample rate) pair") from None
    envelope = _complex(envelope, "signal", 1024)
    power = np.mean(np.abs(envelope) ** 2)
    if power == 0:
        raise ModelError("the signal is all zeros")
    envelope = envelope / math.sqrt(power)
    floor = max(aclr_dbc(envelope, sample_rate))

    if response is not None:
        offsets = np.fft.fftfreq(envelope.size, 1 / sample_rate)
        shape = _complex(response(offsets), "response")
        if shape.size != envelope.size:
            raise ModelError(f"the response gave {shape.size} values for {envelope.size} frequencies")
        envelope = np.fft.ifft(np.fft.fft(envelope) * shape)

    def average_dbm(input_dbm):
        output = _drive(model, math.sqrt(10 ** (input_dbm / 10)) * envelope)
        return _dbm(np.mean(np.abs(output) ** 2))

    input_dbm = _input_for(average_dbm, average_output_dbm, "average output")
    output = _drive(model, math.sqrt(10 ** (input_dbm / 10)) * envelope)
    lower, upper = aclr_dbc(output, sample_rate)
    return {"lower_dbc": lower, "upper_dbc": upper, "aclr_dbc": max(lower, upper),
            "input_dbm": input_dbm, "floor_dbc": floor}


# Gain against frequency

def _s21(frequency_hz, s21):
    frequency = _real(frequency_hz, "frequency", 2)
    s21 = _complex(s21, "s21", 2)
    if frequency.size != s21.size:
        raise ModelError(f"{frequency.size} frequencies for {s21.size} S21 values")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency must rise strictly")
    if np.any(s21 == 0):
        raise ModelError("S21 is zero at some frequency")
    return frequency, 20 * np.log10(np.abs(s21)), np.unwrap(np.angle(s21))


def band_gain(frequency_hz, s21, low=1.8e9, high=2.3e9):
    """Least and greatest |S21| in dB from low to high, band edges interpolated."""
    frequency, gain_db, _ = _s21(frequency_hz, s21)
    low, high = _number(low, "low"), _number(high, "high")
    if not low < high:
        raise ModelError(f"the band must run low to high, got {low:g} to {high:g} Hz")
    if frequency[0] > low or frequency[-1] < high:
        raise ModelError(f"S21 from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")

    inside = (frequency > low) & (frequency < high)
    band = np.concatenate([np.interp([low, high], frequency, gain_db), gain_db[inside]])
    return {"gain_min_db": float(band.min()), "gain_max_db": float(band.max()),
            "gain_spread_db": float(band.max() - band.min())}


def response_from_s21(frequency_hz, s21, carrier_hz):
    """In-channel response for aclr(): S21 at carrier_hz plus an offset over S21 at the carrier.

    Magnitude in dB and unwrapped phase are interpolated linearly. Offsets that
    land outside the S21 sweep raise ModelError.
    """
    frequency, gain_db, phase = _s21(frequency_hz, s21)
    carrier_hz = _number(carrier_hz, "carrier_hz", positive=True)
    if not frequency[0] <= carrier_hz <= frequency[-1]:
        raise ModelError(f"carrier {carrier_hz:g} Hz is outside S21 from {frequency[0]:g} to {frequency[-1]:g} Hz")
    centre_db = np.interp(carrier_hz, frequency, gain_db)
    centre_phase = np.interp(carrier_hz, frequency, phase)

    def response(offset_hz):
        points = carrier_hz + _real(offset_hz, "offset")
        if points.min() < frequency[0] or points.max() > frequency[-1]:
            raise ModelError(f"offsets reach {points.min():g} to {points.max():g} Hz, "
                             f"past S21 from {frequency[0]:g} to {frequency[-1]:g} Hz")
        magnitude = 10 ** ((np.interp(points, frequency, gain_db) - centre_db) / 20)
        return magnitude * np.exp(1j * (np.interp(points, frequency, phase) - centre_phase))

    return response
