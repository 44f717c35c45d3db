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
