"""Known-answer tests of the measurement code."""

import math

import numpy as np
import pytest

from kotix import measure


# P1dB

def compressing_sweep(gain_db=20.0, saturation_dbm=16.0):
    """A Rapp-like amplifier whose 1 dB point has a closed form."""
    pin = np.linspace(-50, 5, 2201)
    vin = 10 ** (pin / 20)
    vsat = 10 ** (saturation_dbm / 20) / 10 ** (gain_db / 20)
    vout = vin / (1 + (vin / vsat) ** 2) ** 0.5
    pout = 20 * np.log10(vout) + gain_db
    return pin, pout


def test_p1db_known_answer():
    pin, pout = compressing_sweep()
    # 1 dB compression where (1 + x^2)^0.5 = 10^(1/20)
    x = math.sqrt(10 ** 0.1 - 1)
    vsat = 10 ** (16 / 20) / 10 ** (20 / 20)
    expected_in = 20 * math.log10(x * vsat)
    output, input_point, gain = measure.p1db(pin, pout)
    assert input_point == pytest.approx(expected_in, abs=0.05)
    assert output == pytest.approx(expected_in + 19, abs=0.05)
    assert gain == pytest.approx(20, abs=0.01)


def test_p1db_catches_factor_of_two_in_power():
    pin, pout = compressing_sweep()
    output, _, _ = measure.p1db(pin, pout)
    shifted, _, _ = measure.p1db(pin, pout + 3.0103)
    assert shifted - output == pytest.approx(3.01, abs=0.05)


def test_p1db_never_compressing_fails():
    pin = np.linspace(-30, 0, 31)
    with pytest.raises(measure.MeasureError):
        measure.p1db(pin, pin + 20)


def test_p1db_garbled_input_fails():
    pin, pout = compressing_sweep()
    with pytest.raises(measure.MeasureError):
        measure.p1db(pin[::-1], pout[::-1])
    with pytest.raises(measure.MeasureError):
        measure.p1db([], [])
    with pytest.raises(measure.MeasureError):
        measure.p1db(pin, np.where(pin > 0, np.nan, pout))


def test_p1db_with_reference_gain():
    pin, pout = compressing_sweep()
    x = math.sqrt(10 ** 0.1 - 1)
    vsat = 10 ** (16 / 20) / 10 ** (20 / 20)
    expected_in = 20 * math.log10(x * vsat)
    # start near 1 dB compression; only the given reference makes this readable
    near = pin > expected_in - 3
    output, input_point, gain = measure.p1db(pin[near], pout[near], reference_gain_db=20.0)
    assert input_point == pytest.approx(expected_in, abs=0.05)
    assert output == pytest.approx(expected_in + 19, abs=0.05)
    assert gain == 20.0
    # a reference 0.3 dB higher reads 1 dB where the true compression is 0.7 dB
    _, earlier, _ = measure.p1db(pin[near], pout[near], reference_gain_db=20.3)
    compression_07 = 20 * math.log10(math.sqrt(10 ** 0.07 - 1) * vsat)
    assert earlier == pytest.approx(compression_07, abs=0.05)


def test_p1db_reference_gain_garbled_fails():
    pin, pout = compressing_sweep()
    with pytest.raises(measure.MeasureError):
        measure.p1db(pin, pout, reference_gain_db=float("nan"))
    with pytest.raises(measure.MeasureError):
        measure.p1db(pin, pout, reference_gain_db=25.0)
    with pytest.raises(measure.MeasureError):
        measure.p1db(pin, pout, reference_gain_db=10.0)


# PAE

def test_pae_known_answer_and_sign():
    assert measure.pae_percent(0.030, 0.001, 0.100) == pytest.approx(29.0)
    assert measure.pae_percent(0.001, 0.030, 0.100) == pytest.approx(-29.0)
    with pytest.raises(measure.MeasureError):
        measure.pae_percent(0.03, 0.001, 0.0)


# envelope

def test_cycle_phasors_amplitude_and_phase():
    frequency = 1.95e9
    time = np.sort(np.concatenate([np.linspace(0, 20 / frequency, 4001), np.random.default_rng(1).uniform(0, 20 / frequency, 500)]))
    signal = 0.7 * np.cos(2 * np.pi * frequency * time - 0.4)
    _, phasors = measure.cycle_phasors(time, signal, frequency)
    assert np.allclose(np.abs(phasors), 0.7, rtol=1e-3)
    assert np.allclose(np.angle(phasors), -0.4, atol=1e-2)


def test_window_means_dc():
    time = np.linspace(0, 10e-9, 2001)
    means = measure.window_means(time, 0.05 + 0.01 * np.sin(2 * np.pi * 1e9 * time), 1e-9)
    assert np.allclose(means, 0.05, atol=1e-5)


def envelope_step(delay, settle=2e-9, count=80, spacing=1e-9, start=5e-9):
    """A source that steps at start and an output that follows after delay, first order."""
    centres = (np.arange(count) + 0.5) * spacing
    source = np.where(centres > start, 1.0, 0.0) + 0j
    after = np.clip(centres - start - delay + settle, 0, None)
    output = 3 * np.exp(0.5j) * (1 - np.exp(-after / settle)) * (centres > start + delay - settle)
    return centres, source, output


def test_envelope_delay_known_answer():
    # a first-order step delayed by d - tau and rising with tau has its centroid at d
    centres, source, output = envelope_step(3e-9)
    assert measure.envelope_delay(centres, source, output, 10) == pytest.approx(3e-9, abs=0.1e-9)
    centres, source, output = envelope_step(1.5e-9)
    assert measure.envelope_delay(centres, source, output, 10) == pytest.approx(1.5e-9, abs=0.1e-9)
    # an output that leads reads negative
    assert measure.envelope_delay(centres, output, source, 10) == pytest.approx(-1.5e-9, abs=0.1e-9)


def test_envelope_delay_garbled_fails():
    centres, source, output = envelope_step(2e-9)
    with pytest.raises(measure.MeasureError):
        measure.envelope_delay(centres, source, output * 0, 10)
    with pytest.raises(measure.MeasureError):
        measure.envelope_delay(centres[::-1], source, output, 10)
    with pytest.raises(measure.MeasureError):
        measure.envelope_delay(centres, source[:-1], output, 10)
    bad = output.copy()
    bad[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.envelope_delay(centres, source, bad, 10)


def test_hysteresis_both_orders():
    x = np.linspace(-20, 0, 21)
    assert measure.hysteresis_db(x, x * 0 + 20, x, x * 0 + 19.5, -15, -5) == pytest.approx(0.5)
    assert measure.hysteresis_db(x, x * 0 + 19.5, x, x * 0 + 20, -15, -5) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.hysteresis_db(x, x, x, x, -30, 0)


# IMD3

def two_tone(im3_low_db, im3_high_db, low=1.9e9, high=2.0e9):
    time = np.arange(4000) * (1 / (high - low)) / 4000
    signal = (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time)
              + 10 ** (im3_low_db / 20) * np.cos(2 * np.pi * (2 * low - high) * time)
              + 10 ** (im3_high_db / 20) * np.cos(2 * np.pi * (2 * high - low) * time))
    return time, signal


def test_imd3_picks_worse_product_in_both_orders():
    assert measure.imd3_dbc(*two_tone(-30, -40), 1.9e9, 2.0e9) == pytest.approx(-30, abs=0.01)
    assert measure.imd3_dbc(*two_tone(-40, -30), 1.9e9, 2.0e9) == pytest.approx(-30, abs=0.01)


def test_imd3_rejects_bad_records():
    time, signal = two_tone(-30, -30)
    with pytest.raises(measure.MeasureError):
        measure.imd3_dbc(time[:-700], signal[:-700], 1.9e9, 2.0e9)
    with pytest.raises(measure.MeasureError):
        measure.imd3_dbc(time, signal, 2.0e9, 1.9e9)


# kicks and spurs

CARRIER = 1.95e9


def uneven_time(stop, step=20e-12, seed=5):
    """A grid like ngspice's: mostly even steps, some extra points in between."""
    extra = np.random.default_rng(seed).uniform(0, stop, int(stop / step / 4))
    return np.unique(np.concatenate([np.arange(0, stop, step), extra]))


def drive(time, amplitude=1.0):
    """A clipped-looking drive: fundamental, strong second and third harmonics, an offset."""
    return (0.9 + amplitude * np.cos(2 * np.pi * CARRIER * time + 0.3)
            + 0.3 * amplitude * np.cos(4 * np.pi * CARRIER * time) + 0.1 * amplitude * np.sin(6 * np.pi * CARRIER * time))


def ring(time, start, amplitude, decay, frequency=2.2e9):
    after = np.clip(time - start, 0, None)
    return np.where(time > start, amplitude * np.exp(-after / decay) * np.sin(2 * np.pi * frequency * after), 0.0)


def clipped(time):
    """A drive with harmonics far past 10 GHz, as the drains' common mode has in saturation."""
    return 1.8 + sum(0.1 / order ** 2 * np.cos(2 * np.pi * order * CARRIER * time + order) for order in range(1, 21))


def test_cubic_at_known_answer():
    time = uneven_time(10e-9)
    points = np.linspace(1e-9, 9e-9, 777)
    assert measure.cubic_at(time, time ** 3, points) == pytest.approx(points ** 3, rel=1e-9)
    exact = np.cos(2 * np.pi * CARRIER * points)
    assert np.max(np.abs(measure.cubic_at(time, np.cos(2 * np.pi * CARRIER * time), points) - exact)) < 1e-4


def test_period_residual_cancels_every_harmonic():
    time = uneven_time(20e-9, step=5e-12)
    times, residual = measure.period_residual(time, clipped(time), 1 / CARRIER)
    assert times[0] >= 1 / CARRIER
    assert np.max(np.abs(residual)) < 1e-4
    # a tone at f comes out scaled by 2 |sin(pi f T)|
    tone = 0.01 * np.cos(2 * np.pi * 2.6e9 * time)
    _, residual = measure.period_residual(time, clipped(time) + tone, 1 / CARRIER)
    scale = 2 * abs(math.sin(math.pi * 2.6e9 / CARRIER))
    assert np.sqrt(np.mean(residual ** 2)) == pytest.approx(scale * 0.01 / math.sqrt(2), rel=0.05)


def test_residual_rms_known_answers():
    time = uneven_time(20e-9)
    tone = 0.01 * np.cos(2 * np.pi * 2.6e9 * time)
    scale = 2 * abs(math.sin(math.pi * 2.6e9 / CARRIER))
    assert measure.residual_rms(time, drive(time) + tone, 5e-9, 15e-9, 1 / CARRIER) == pytest.approx(
        scale * 0.01 / math.sqrt(2), rel=0.03)
    # without a period only an offset and a slope are removed
    slope = 0.2 + 1e6 * time
    assert measure.residual_rms(time, slope + tone, 5e-9, 15e-9) == pytest.approx(0.01 / math.sqrt(2), rel=0.03)
    assert measure.residual_rms(time, slope, 5e-9, 15e-9) < 1e-9


def test_harmonic_residual_removes_the_drive():
    time = uneven_time(20e-9)
    tone = 0.01 * np.cos(2 * np.pi * 2.6e9 * time)
    _, residual, weights, phasors = measure.harmonic_residual(time, drive(time) + tone, 5e-9, 15e-9, CARRIER)
    assert np.sqrt(np.sum(weights * residual ** 2) / np.sum(weights)) == pytest.approx(0.01 / math.sqrt(2), rel=0.03)
    assert phasors[0] == pytest.approx(np.exp(0.3j), abs=2e-3)
    assert phasors[2] == pytest.approx(-0.1j, abs=2e-3)


def test_decay_ratio_known_answer_both_orders():
    time = uneven_time(40e-9, step=5e-12)
    signal = clipped(time) + ring(time, 10e-9, 0.05, 4e-9)
    early, late = (11e-9, 15.1e-9), (31e-9, 35.1e-9)
    expected = math.exp(-20e-9 / 4e-9)
    assert measure.decay_ratio(time, signal, early, late, 1 / CARRIER) == pytest.approx(expected, rel=0.05)
    assert measure.decay_ratio(time, signal, late, early, 1 / CARRIER) == pytest.approx(1 / expected, rel=0.05)
    # a slower ring keeps more
    slow = clipped(time) + ring(time, 10e-9, 0.05, 10e-9)
    assert measure.decay_ratio(time, slow, early, late, 1 / CARRIER) == pytest.approx(math.exp(-2), rel=0.05)
    # at idle, with no drive
    idle = 0.9 + ring(time, 10e-9, 0.05, 4e-9)
    assert measure.decay_ratio(time, idle, early, late) == pytest.approx(expected, rel=0.05)


def test_decay_ratio_steady_and_growing_rings():
    time = uneven_time(40e-9, step=5e-12)
    early, late = (11e-9, 15.1e-9), (31e-9, 35.1e-9)
    steady = clipped(time) + 0.02 * np.sin(2 * np.pi * 2.2e9 * time)
    assert measure.decay_ratio(time, steady, early, late, 1 / CARRIER) == pytest.approx(1, abs=0.05)
    growing = clipped(time) + ring(time, 10e-9, 0.001, -10e-9)
    assert measure.decay_ratio(time, growing, early, late, 1 / CARRIER) == pytest.approx(math.exp(2), rel=0.05)


def test_decay_ratio_garbled_fails():
    time = uneven_time(40e-9)
    signal = drive(time) + ring(time, 10e-9, 0.05, 3e-9)
    period = 1 / CARRIER
    with pytest.raises(measure.MeasureError):
        measure.decay_ratio(time, signal, (11e-9, 15e-9), (38e-9, 42e-9), period)
    with pytest.raises(measure.MeasureError):
        measure.decay_ratio(time, signal, (15e-9, 11e-9), (31e-9, 35e-9), period)
    with pytest.raises(measure.MeasureError):
        measure.decay_ratio(time, signal, (0.1e-9, 4e-9), (31e-9, 35e-9), period)
    with pytest.raises(measure.MeasureError):
        measure.decay_ratio(time, np.zeros(time.size), (11e-9, 15e-9), (31e-9, 35e-9))
    with pytest.raises(measure.MeasureError):
        measure.decay_ratio(time[::-1], signal, (11e-9, 15e-9), (31e-9, 35e-9), period)
    with pytest.raises(measure.MeasureError):
        measure.decay_ratio(time, np.where(time > 33e-9, np.nan, signal), (11e-9, 15e-9), (31e-9, 35e-9), period)
    with pytest.raises(measure.MeasureError):
        measure.decay_ratio(time, signal, (11e-9, 15e-9), (31e-9, 35e-9), -period)
    sparse = np.linspace(0, 40e-9, 41)
    with pytest.raises(measure.MeasureError):
        measure.decay_ratio(sparse, 0.9 + 0 * sparse, (11e-9, 15e-9), (31e-9, 35e-9))


def test_spur_known_answer_and_worst_in_both_orders():
    time = uneven_time(40e-9)
    one = 10 ** (-40 / 20) * np.cos(2 * np.pi * 2.6e9 * time)
    other = 10 ** (-46 / 20) * np.cos(2 * np.pi * 3.3e9 * time)
    level, frequency = measure.spur_dbc(time, drive(time) + one + other, CARRIER, 15e-9, 40e-9)
    assert level == pytest.approx(-40, abs=0.2)
    assert frequency == pytest.approx(2.6e9, abs=20e6)
    swapped = 10 ** (-46 / 20) * np.cos(2 * np.pi * 2.6e9 * time) + 10 ** (-40 / 20) * np.cos(2 * np.pi * 3.3e9 * time)
    level, frequency = measure.spur_dbc(time, drive(time) + swapped, CARRIER, 15e-9, 40e-9)
    assert level == pytest.approx(-40, abs=0.2)
    assert frequency == pytest.approx(3.3e9, abs=20e6)


def test_spur_against_the_carrier_and_near_it():
    time = uneven_time(40e-9)
    tone = 10 ** (-50 / 20) * np.cos(2 * np.pi * 2.2e9 * time)
    # against the fundamental: half the drive puts the same tone 6 dB higher
    assert measure.spur_dbc(time, drive(time) + tone, CARRIER, 15e-9, 40e-9)[0] == pytest.approx(-50, abs=0.3)
    assert measure.spur_dbc(time, drive(time, 0.5) + tone, CARRIER, 15e-9, 40e-9)[0] == pytest.approx(-43.98, abs=0.3)


def test_spur_harmonics_and_drift_are_not_spurs():
    time = uneven_time(40e-9)
    drifting = drive(time) * (1 + 0.02 * time / 40e-9)
    assert measure.spur_dbc(time, drifting, CARRIER, 15e-9, 40e-9)[0] < -90


def test_spur_garbled_fails():
    time = uneven_time(40e-9)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(time, np.zeros(time.size), CARRIER, 15e-9, 40e-9)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(time, drive(time), CARRIER, 15e-9, 45e-9)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(time, drive(time), -CARRIER, 15e-9, 40e-9)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(time, drive(time)[:-1], CARRIER, 15e-9, 40e-9)


# stability

def test_rollett_matches_scikit_rf():
    skrf = pytest.importorskip("skrf")
    s = np.array([[[0.3 + 0.2j, 0.05 - 0.02j], [4.0 - 2.0j, 0.4 - 0.1j]],
                  [[0.6 - 0.5j, 0.2 + 0.1j], [3.0 + 1.0j, 0.5 + 0.3j]]])
    network = skrf.Network(frequency=skrf.Frequency(1, 2, 2, unit="ghz"), s=s, z0=50)
    k, delta = measure.rollett(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
    assert np.allclose(k, network.stability)
    assert np.allclose(delta, np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]))


def test_rollett_known_answer():
    # matched unilateral-ish two-port: K = (1 + |S12 S21|^2) / (2 |S12 S21|)
    k, delta = measure.rollett([0], [0.1], [5], [0])
    assert k[0] == pytest.approx((1 + 0.25) / (2 * 0.5))
    assert delta[0] == pytest.approx(0.5)


def test_rollett_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.rollett([], [], [], [])
    with pytest.raises(measure.MeasureError):
        measure.rollett([0.1], [0], [5], [0.1])


# stress

def test_stress_ratings():
    assert measure.device_rating("sg13g2_lv_nmos_psp", 0.13e-6) == (1.65, 12.0)
    assert measure.device_rating("sg13g2_hv_nmos_psp", 0.6e-6) == (3.3, 12.0)
    assert measure.device_rating("sg13g2_hv_nmos_psp", 0.45e-6) == (1.65, 12.0)
    assert measure.device_rating("sg13g2_hv_pmos_psp", 0.5e-6) == (3.3, 12.0)
    with pytest.raises(measure.MeasureError):
        measure.device_rating("rmod_rsil", 1e-6)


def test_stress_worst_pair_and_sign():
    waves = {"d": np.array([0.0, 3.0]), "g": np.array([1.0, 1.0]), "s": np.zeros(2), "b": np.zeros(2)}
    devices = {"thick": ("x:sg13g2_hv_nmos_psp", 0.6e-6, ("d", "g", "s", "b")),
               "thin": ("x:sg13g2_lv_nmos_psp", 0.13e-6, ("g", "s", "s", "b"))}
    ratios = measure.stress_ratios(devices, waves.__getitem__)
    assert ratios["thick"] == pytest.approx(3.0 / 3.3)
    assert ratios["thin"] == pytest.approx(1.0 / 1.65)
    # a drain that swings below its gate counts the same
    waves["d"] = np.array([0.0, -2.0])
    assert measure.stress_ratios(devices, waves.__getitem__)["thick"] == pytest.approx(3.0 / 3.3)


def test_stress_trace_takes_the_worst_device_at_each_time():
    waves = {"d": np.array([0.0, 3.0, 1.0]), "g": np.array([1.0, 1.0, 1.65]), "s": np.zeros(3), "b": np.zeros(3)}
    devices = {"thick": ("x:sg13g2_hv_nmos_psp", 0.6e-6, ("d", "g", "s", "b")),
               "thin": ("x:sg13g2_lv_nmos_psp", 0.13e-6, ("g", "s", "s", "b"))}
    trace = measure.stress_trace(devices, waves.__getitem__)
    assert trace == pytest.approx([1.0 / 1.65, 3.0 / 3.3, 1.0])
    # the same devices listed the other way round
    assert measure.stress_trace(dict(reversed(devices.items())), waves.__getitem__) == pytest.approx(trace)
    with pytest.raises(measure.MeasureError):
        measure.stress_trace({}, waves.__getitem__)
    waves["g"] = np.array([1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.stress_trace(devices, waves.__getitem__)


def test_first_crossing_interpolates_the_first_rise():
    assert measure.first_crossing([0, 1, 2, 3], [0.2, 0.6, 1.4, 0.5], 1.0) == pytest.approx(1.5)
    # a later, lower crossing does not count, and a rise that never arrives is None
    assert measure.first_crossing([0, 1, 2, 3], [0.2, 1.2, 0.8, 2.0], 1.0) == pytest.approx(0.8)
    assert measure.first_crossing([0, 1, 2], [0.2, 0.5, 0.9], 1.0) is None
    with pytest.raises(measure.MeasureError):
        measure.first_crossing([0, 1], [1.2, 1.3], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing([0, 1, 2], [0.1, float("nan"), 1.2], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing([0, 1, 2], [0.1, 1.2], 1.0)


def test_mos_devices_from_listing():
    listing = ("   299 : n.xa.xcs.nsg13_lv_nmos xa.mid inp 0 0 xa.xcs:sg13g2_lv_nmos_psp w= 4e-05 l= 1.3e-07 nf= 8\n"
               "  1151 : n.xa.xrf.nr1 drvp 0 xa.fb xa.dt xa.xrf:rmod_rsil l= 8.6e-05 w= 2e-06\n")
    devices = measure.mos_devices(listing)
    assert devices == {"n.xa.xcs.nsg13_lv_nmos": ("xa.xcs:sg13g2_lv_nmos_psp", 1.3e-07, ("xa.mid", "inp", "0", "0"))}
    with pytest.raises(measure.MeasureError):
        measure.mos_devices("1 : n.x.m d g s b x:sg13g2_lv_nmos_psp w=1e-6")


# detector

def test_detector_error_known_answer():
    true = np.array([3.0, 10.0, 14.0])
    k = 1e-3 / 0.01
    exact = 0.01 * 10 ** (true / 10)
    assert measure.detector_error_db(true, exact, k) == pytest.approx(0, abs=1e-9)
    off = exact.copy()
    off[0] *= 2
    assert measure.detector_error_db(true, off, k) == pytest.approx(3.0103, abs=1e-3)
    off = exact.copy()
    off[2] /= 2
    assert measure.detector_error_db(true, off, k) == pytest.approx(3.0103, abs=1e-3)


def test_detector_errors_keep_their_sign():
    true = np.array([3.0, 14.0])
    readings = 0.01 * 10 ** (true / 10) * np.array([2.0, 0.5])
    errors = measure.detector_errors_db(true, readings, 1e-3 / 0.01)
    assert errors == pytest.approx([3.0103, -3.0103], abs=1e-3)


def test_detector_error_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.detector_error_db([3.0], [-0.01], 0.1)
    with pytest.raises(measure.MeasureError):
        measure.detector_error_db([3.0, 4.0], [0.01], 0.1)
    with pytest.raises(measure.MeasureError):
        measure.detector_error_db([], [], 0.1)


# files

def test_read_wrdata(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0 2.0 1.0 3.0\n 2.0 4.0 2.0 5.0\n")
    columns = measure.read_wrdata(path, ["a", "b"])
    assert list(columns["b"]) == [3.0, 5.0]
    path.write_text(" 1.0 2.0 1.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
    path.write_text(" 1.0 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_read_wrdata_complex(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text(" 1e9 0.5 -0.25 1e9 2.0 1.0\n 2e9 0.4 0.1 2e9 1.5 -1.0\n")
    columns = measure.read_wrdata_complex(path, ["s11", "s21"])
    assert columns["s21"][1] == 1.5 - 1.0j
    assert columns["s11"][0] == 0.5 - 0.25j
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata_complex(path, ["s11"])


def test_read_printed(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("fc = 1.950000000e+09\nt_low = 4.000000000e-08\n")
    assert measure.read_printed(path, ["fc", "t_low"]) == {"fc": 1.95e9, "t_low": 4e-8}
    with pytest.raises(measure.MeasureError):
        measure.read_printed(path, ["fc", "t_high"])
    path.write_text("fc = nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_printed(path, ["fc"])
    path.write_text("fc = 1.95g\n")
    with pytest.raises(measure.MeasureError):
        measure.read_printed(path, ["fc"])
    with pytest.raises(measure.MeasureError):
        measure.read_printed(tmp_path / "absent.txt", ["fc"])


def test_read_raw(tmp_path):
    header = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
              "Variables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")
    data = np.array([[0, 1], [1, 2], [2, 3]], dtype="<f8")
    path = tmp_path / "run.raw"
    path.write_bytes(header.encode() + data.tobytes())
    vectors = measure.read_raw(path)
    assert list(vectors["out"]) == [1, 2, 3]
    path.write_bytes(header.encode() + data.tobytes()[:20])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)
