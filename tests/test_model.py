"""Known-answer tests of the behavioural model."""

import math

import numpy as np
import pytest

from kotix import measure, model


# A cubic with its 1 dB point at 0.3 mW input, folding back just past 0.9 mW

A1 = 10.0
A3 = -A1 * (1 - 10 ** (-1 / 20)) / 0.3


def cubic(top_mw=0.9):
    return model.Nonlinearity([A1, A3], top_mw)


# Ninth order: one with gain expansion before it compresses, one with AM-PM

EXPANDING = model.Nonlinearity([8.0, 5.84, -35.84, 43.76, -16.96], 1.0)
TURNING = model.Nonlinearity([7.4 + 3.1j, 0.2 + 3.6j, -6.0 - 4.3j, 2.1 + 1.3j, -0.3 - 0.3j], 0.63)


def cubic_two_tone(tone_output_dbm):
    """Input per tone and IMD3 of the cubic in closed form, for two tones of amplitude A each:
    fundamental a1 A + 3 a3 A^3, product a3 A^3."""
    fundamental = math.sqrt(10 ** (tone_output_dbm / 10))
    roots = np.roots([3 * A3, 0, A1, -fundamental])
    amplitude = min(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0)
    return 20 * math.log10(amplitude), 20 * math.log10(abs(A3) * amplitude ** 3 / fundamental)


def ramp(nonlinearity, pin, phase_offset=0.0):
    """The ramp the nonlinearity would give: output power and a wrapped, offset output phase."""
    x = np.sqrt(10 ** (pin / 10))
    y = nonlinearity(x)
    return 10 * np.log10(np.abs(y) ** 2), np.angle(y / x * np.exp(1j * phase_offset))


# Two tones

@pytest.mark.parametrize("tone_dbm", [6.0, 0.0])
def test_two_tone_cubic_known_answer(tone_dbm):
    expected_input, expected_imd3 = cubic_two_tone(tone_dbm)
    result = model.two_tone(cubic(), tone_dbm)
    assert result["imd3_lower_dbc"] == pytest.approx(expected_imd3, abs=0.1)
    assert result["imd3_upper_dbc"] == pytest.approx(expected_imd3, abs=0.1)
    assert result["imd3_dbc"] == pytest.approx(expected_imd3, abs=0.1)
    assert result["input_dbm"] == pytest.approx(expected_input, abs=0.01)
    assert result["output_dbm"] == pytest.approx(tone_dbm, abs=0.01)


def lifted(nonlinearity, side):
    """The nonlinearity followed by a filter that doubles everything beyond the lower (-1) or upper (+1) tone."""
    def run(envelope):
        spectrum = np.fft.fft(nonlinearity(envelope))
        bins = np.fft.fftfreq(spectrum.size, 1 / spectrum.size)
        spectrum[bins * side > 1] *= 2
        return np.fft.ifft(spectrum)
    return run


def test_two_tone_worse_product_in_both_orders():
    _, expected = cubic_two_tone(6.0)
    lower = model.two_tone(lifted(cubic(), -1))
    assert lower["imd3_lower_dbc"] == pytest.approx(expected + 6.02, abs=0.1)
    assert lower["imd3_upper_dbc"] == pytest.approx(expected, abs=0.1)
    assert lower["imd3_dbc"] == lower["imd3_lower_dbc"]
    upper = model.two_tone(lifted(cubic(), +1))
    assert upper["imd3_upper_dbc"] == pytest.approx(expected + 6.02, abs=0.1)
    assert upper["imd3_lower_dbc"] == pytest.approx(expected, abs=0.1)
    assert upper["imd3_dbc"] == upper["imd3_upper_dbc"]


def test_two_tone_out_of_reach_fails():
    with pytest.raises(model.ModelError):
        model.two_tone(cubic(), 20.0)
    with pytest.raises(model.ModelError):
        model.two_tone(lambda envelope: envelope[:-1], 6.0)


# Compression and the hold

def test_p1db_cubic_known_answer():
    # |a1 + a3 p| = |a1| 10^(-1/20)
    point = A1 * (1 - 10 ** (-1 / 20)) / -A3
    output, input_point = model.p1db(cubic())
    assert input_point == pytest.approx(10 * math.log10(point), abs=0.01)
    assert output == pytest.approx(10 * math.log10(point) + 20 - 1, abs=0.01)
    # a reference 0.3 dB up reads the 0.7 dB point
    point = A1 * (1 - 10 ** (-0.7 / 20)) / -A3
    _, input_point = model.p1db(cubic(), reference_gain_db=20.3)
    assert input_point == pytest.approx(10 * math.log10(point), abs=0.01)


def test_output_holds_past_the_top():
    pin = np.linspace(-20, 20, 4001)
    for nonlinearity in (cubic(), TURNING):
        pout = pin + nonlinearity.gain_db(pin)
        phase = nonlinearity.phase_deg(pin)
        past = pin >= 10 * math.log10(nonlinearity.top_mw)
        assert np.all(np.diff(pout[past]) >= -1e-9)
        assert pout[-1] == pytest.approx(pout[past][0], abs=0.01)
        assert phase[-1] == pytest.approx(phase[past][0], abs=0.01)
    # the bare cubic folds back there
    top = cubic().top_mw
    assert 2 * abs(A1 + A3 * 2) ** 2 < top * abs(A1 + A3 * top) ** 2


def test_nonlinearity_garbled_fails():
    with pytest.raises(model.ModelError):
        model.Nonlinearity([0.0, -1.0], 1.0)
    with pytest.raises(model.ModelError):
        model.Nonlinearity([10.0, np.nan], 1.0)
    with pytest.raises(model.ModelError):
        model.Nonlinearity([10.0], -1.0)
    with pytest.raises(model.ModelError):
        model.Nonlinearity([], 1.0)
    with pytest.raises(model.ModelError):
        cubic()(np.array([0.1, np.nan]))


# Fit

def test_fit_returns_its_model_with_expansion():
    pin = np.linspace(-30, 0, 121)
    pout, phase = ramp(EXPANDING, pin)
    assert np.max(EXPANDING.gain_db(pin)) > EXPANDING.small_signal_gain_db + 0.25
    fitted = model.fit(pin, pout, phase)
    assert fitted.coefficients == pytest.approx(EXPANDING.coefficients, rel=1e-6)
    assert model.p1db(fitted) == pytest.approx(model.p1db(EXPANDING), abs=1e-3)

    # it stops at the first point 4 dB down, or 2 dB if asked
    for compression in (4.0, 2.0):
        first = np.argmax(EXPANDING.gain_db(pin) <= EXPANDING.small_signal_gain_db - compression)
        limited = model.fit(pin, pout, phase, compression_db=compression)
        assert limited.top_mw == pytest.approx(10 ** (pin[first] / 10), rel=1e-9)


def test_fit_returns_its_model_with_am_pm_and_wrapped_phase():
    pin = np.linspace(-30, 10 * math.log10(TURNING.top_mw), 121)
    assert np.max(TURNING.phase_deg(pin)) > 10
    # an offset of 2.6 rad puts the phase across the wrap at +pi
    pout, phase = ramp(TURNING, pin, 2.6)
    assert np.any(np.abs(np.diff(phase)) > np.pi)
    fitted = model.fit(pin, pout, phase)
    assert fitted.top_mw == pytest.approx(TURNING.top_mw, rel=1e-9)
    assert fitted.coefficients == pytest.approx(TURNING.coefficients * np.exp(2.6j), rel=1e-6)
    assert fitted.phase_deg(pin) == pytest.approx(TURNING.phase_deg(pin), abs=1e-6)
    assert model.p1db(fitted) == pytest.approx(model.p1db(TURNING), abs=1e-3)


@pytest.mark.parametrize("change", ["missing", "empty", "nan", "strings", "short output", "falling", "few", "order"])
def test_fit_garbled_fails(change):
    pin = np.linspace(-30, 0, 61)
    pout, phase = ramp(EXPANDING, pin)
    arguments = {"input_dbm": pin, "output_dbm": pout, "phase_rad": phase}
    if change == "missing":
        arguments["output_dbm"] = None
    elif change == "empty":
        arguments = {"input_dbm": [], "output_dbm": [], "phase_rad": []}
    elif change == "nan":
        arguments["phase_rad"] = np.where(pin > -10, np.nan, phase)
    elif change == "strings":
        arguments["output_dbm"] = ["12.0"] * 60 + ["n/a"]
    elif change == "short output":
        arguments["output_dbm"] = pout[:-1]
    elif change == "falling":
        arguments = {"input_dbm": pin[::-1], "output_dbm": pout[::-1], "phase_rad": phase[::-1]}
    elif change == "few":
        arguments = {name: values[:8] for name, values in arguments.items()}
    elif change == "order":
        arguments["order"] = -1
    with pytest.raises(measure.MeasureError):
        model.fit(**arguments)


# 16-QAM and its filter

def test_rrc_taps_make_a_raised_cosine():
    rolloff, samples = 0.25, 16
    taps = model.rrc_taps(rolloff, samples, 32)
    assert np.sum(taps ** 2) == pytest.approx(1.0)

    # zero ISI at whole symbols
    pulse = np.convolve(taps, taps)
    centre = pulse.size // 2
    others = pulse[centre % samples::samples]
    others = np.delete(others, centre // samples)
    assert np.max(np.abs(others)) < 1e-3 * pulse[centre]

    # frequency in symbol rates
    size = 2 ** 16
    response = np.abs(np.fft.fft(taps, size))
    frequency = np.fft.fftfreq(size, 1 / samples)
    passband = response[np.abs(frequency) < (1 - rolloff) / 2]
    assert passband.max() / passband.min() < 10 ** (0.05 / 20)
    half = np.argmin(np.abs(frequency - 0.5))
    assert response[half] / response[0] == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert np.max(response[np.abs(frequency) > (1 + rolloff) / 2 + 0.02]) < response[0] * 10 ** (-40 / 20)


def rrc_formula(t, rolloff):
    return ((np.sin(np.pi * t * (1 - rolloff)) + 4 * rolloff * t * np.cos(np.pi * t * (1 + rolloff)))
            / (np.pi * t * (1 - (4 * rolloff * t) ** 2)))


@pytest.mark.parametrize("rolloff", [0.25, 0.5])
def test_rrc_taps_at_the_special_points(rolloff):
    # t = 0 and t = T / (4 rolloff) fall on samples; the general formula just beside them must agree
    taps = model.rrc_taps(rolloff, 16, 8)
    t = (np.arange(taps.size) - taps.size // 2) / 16 + 1e-7
    beside = rrc_formula(t, rolloff)
    assert taps == pytest.approx(beside / math.sqrt(np.sum(beside ** 2)), abs=1e-5)


def test_qam16_symbols():
    symbols = model.qam16_symbols(160000, seed=3)
    scaled = symbols * math.sqrt(10)
    assert set(np.round(scaled.real, 9)) == {-3, -1, 1, 3}
    assert set(np.round(scaled.imag, 9)) == {-3, -1, 1, 3}
    points, counts = np.unique(np.round(scaled, 9), return_counts=True)
    assert points.size == 16
    assert np.all(np.abs(counts - 10000) < 500)
    assert np.mean(np.abs(symbols) ** 2) == pytest.approx(1.0, abs=0.01)
    assert np.array_equal(model.qam16_symbols(100, 7), model.qam16_symbols(100, 7))
    assert not np.array_equal(model.qam16_symbols(100, 7), model.qam16_symbols(100, 8))


# ACLR

def test_aclr_linear_amplifier_sits_on_the_floor():
    envelope, sample_rate = model.qam16_signal()
    assert sample_rate == 128e6
    assert np.mean(np.abs(envelope) ** 2) == pytest.approx(1.0)
    result = model.aclr(model.Nonlinearity([10.0], 1e3), 8.0)
    assert result["floor_dbc"] < -50
    assert result["aclr_dbc"] == pytest.approx(result["floor_dbc"], abs=0.1)
    assert result["input_dbm"] == pytest.approx(8.0 - 20.0, abs=0.01)


def tilted_s21(slope_db_per_mhz):
    frequency = np.linspace(1.85e9, 2.05e9, 41)
    return frequency, 10 ** ((18 + slope_db_per_mhz * (frequency - 1.95e9) / 1e6) / 20) + 0j


def test_aclr_worse_side_in_both_orders():
    # a real envelope has a mirror-image spectrum, so the two tilts give mirror-image results
    envelope, sample_rate = model.qam16_signal()
    signal = (math.sqrt(2) * envelope.real, sample_rate)
    rising = model.aclr(cubic(), 8.0, signal, model.response_from_s21(*tilted_s21(0.3), 1.95e9))
    falling = model.aclr(cubic(), 8.0, signal, model.response_from_s21(*tilted_s21(-0.3), 1.95e9))
    assert rising["upper_dbc"] > rising["lower_dbc"] + 1
    assert rising["aclr_dbc"] == rising["upper_dbc"]
    assert falling["lower_dbc"] > falling["upper_dbc"] + 1
    assert falling["aclr_dbc"] == falling["lower_dbc"]
    assert falling["lower_dbc"] == pytest.approx(rising["upper_dbc"], abs=0.01)
    # the floor is the signal's own, ahead of the response
    assert rising["floor_dbc"] == falling["floor_dbc"] == max(model.aclr_dbc(*signal))
    assert -45 < rising["aclr_dbc"] < -30


def test_aclr_out_of_reach_or_garbled_fails():
    with pytest.raises(model.ModelError):
        model.aclr(cubic(), 20.0)
    with pytest.raises(model.ModelError):
        model.aclr(cubic(), 8.0, response=lambda offsets: np.ones(10))
    with pytest.raises(model.ModelError):
        model.aclr(cubic(), 8.0, signal=np.ones(4096))
    envelope, sample_rate = model.qam16_signal()
    with pytest.raises(model.ModelError):
        model.aclr_dbc(envelope[:500], sample_rate)
    with pytest.raises(model.ModelError):
        model.aclr_dbc(envelope, 20e6)
    with pytest.raises(model.ModelError):
        model.aclr_dbc(np.where(np.arange(envelope.size) == 9, np.nan, envelope), sample_rate)


# Gain against frequency

def test_band_gain_takes_both_edges():
    # 0.1 GHz steps that miss both band edges; 17 dB at 1.8 GHz, 21 dB at 2.3 GHz
    frequency = np.arange(1.75e9, 2.4e9, 0.1e9)
    gain = 17 + 4 * (frequency - 1.8e9) / 0.5e9
    for sign in (1, -1):
        result = model.band_gain(frequency, 10 ** (sign * gain / 20) * np.exp(1j * frequency / 1e8))
        expected = sorted((17 * sign, 21 * sign))
        assert result["gain_min_db"] == pytest.approx(expected[0])
        assert result["gain_max_db"] == pytest.approx(expected[1])
        assert result["gain_spread_db"] == pytest.approx(4)
    with pytest.raises(model.ModelError):
        model.band_gain(frequency[1:], 10 ** (gain[1:] / 20))
    with pytest.raises(model.ModelError):
        model.band_gain(frequency[::-1], 10 ** (gain / 20))
    with pytest.raises(model.ModelError):
        model.band_gain(frequency, 10 ** (gain[:-1] / 20))


def test_response_from_s21_known_answer():
    # 2 dB per 10 MHz and a 0.5 ns delay, whose phase wraps across the sweep
    frequency = np.linspace(1.8e9, 2.1e9, 301)
    s21 = 10 ** ((18 + 0.2 * (frequency - 1.95e9) / 1e6) / 20) * np.exp(-2j * np.pi * frequency * 0.5e-9)
    response = model.response_from_s21(frequency, s21, 1.95e9)
    offsets = np.array([-20e6, 0.0, 12.5e6])
    expected = 10 ** (0.2 * offsets / 1e6 / 20) * np.exp(-2j * np.pi * offsets * 0.5e-9)
    assert response(offsets) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(model.ModelError):
        response(np.array([0.0, 200e6]))
    with pytest.raises(model.ModelError):
        model.response_from_s21(frequency, s21, 2.5e9)
