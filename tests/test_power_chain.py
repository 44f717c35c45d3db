"""Known-answer tests of the chain on the sign-off ramps (scripts/power_limit.py)."""

import math

import numpy as np
import pytest

from kotix import measure
from tests.loader import load


power_limit = load("power_limit")


def compressing_sweep(gain_db=20.0, saturation_dbm=16.0):
    """A Rapp-like amplifier: the gain change at output level L is 10 log(1 - 10^((L - saturation)/10))."""
    pin = np.linspace(-50, 5, 2201)
    vin = 10 ** (pin / 20)
    vsat = 10 ** (saturation_dbm / 20) / 10 ** (gain_db / 20)
    pout = 20 * np.log10(vin / (1 + (vin / vsat) ** 2) ** 0.5) + gain_db
    return pin, pout


# Gain against output power

def test_gain_at_outputs_known_answer():
    pin, pout = compressing_sweep()
    found = power_limit.gain_at_outputs(pout, pout - pin - 20.0, [0, 10, 15, 17])
    for level in (0, 10, 15):
        assert found[level] == pytest.approx(10 * math.log10(1 - 10 ** ((level - 16) / 10)), abs=0.01)
    assert math.isnan(found[17])


def test_gain_at_outputs_missing_input_fails():
    with pytest.raises(measure.MeasureError):
        power_limit.gain_at_outputs([], [], [10])
    pin, pout = compressing_sweep()
    with pytest.raises(measure.MeasureError):
        power_limit.gain_at_outputs(pout, (pout - pin)[:-1], [10])


# Compression points

@pytest.mark.parametrize("drop_db", [0.5, 1.0])
def test_compression_point_known_answer(drop_db):
    pin, pout = compressing_sweep()
    vsat = 10 ** (16 / 20) / 10 ** (20 / 20)
    expected_in = 20 * math.log10(math.sqrt(10 ** (drop_db / 10) - 1) * vsat)
    output, input_point = power_limit.compression_point(pin, pout, 20.0, drop_db)
    assert input_point == pytest.approx(expected_in, abs=0.05)
    assert output == pytest.approx(expected_in + 20 - drop_db, abs=0.05)


def test_compression_point_agrees_with_p1db():
    pin, pout = compressing_sweep()
    expected = measure.p1db(pin, pout, reference_gain_db=20.0)[:2]
    assert power_limit.compression_point(pin, pout, 20.0, 1.0) == pytest.approx(expected)


def test_compression_point_never_reached():
    pin = np.linspace(-30, 0, 31)
    assert power_limit.compression_point(pin, pin + 20 - 0.01 * (pin + 30), 20.0, 0.5) is None


def test_compression_point_missing_input_fails():
    pin, pout = compressing_sweep()
    with pytest.raises(measure.MeasureError):
        power_limit.compression_point([], [], 20.0, 0.5)
    with pytest.raises(measure.MeasureError):
        power_limit.compression_point(pin, np.where(pin > -10, np.nan, pout), 20.0, 0.5)
    with pytest.raises(measure.MeasureError):
        power_limit.compression_point(pin, pout, float("nan"), 0.5)


# Split along the chain

STEP = 1e-9
CENTRES = (np.arange(300) + 0.5) * STEP
LOW_HOLD = 40e-9


def drive(instant):
    """Source amplitude: off for the first window, flat through the low hold, then up 0.2 dB/ns."""
    rising = 10 ** (0.01 * (instant - LOW_HOLD) / 1e-9)
    return np.where(instant < STEP, 0.0, np.where(instant < LOW_HOLD, 1.0, rising))


def squeeze(amplitude):
    """Gain factor of 0.1 dB of compression for each dB that the drive rises above 10 dB."""
    level = 20 * np.log10(np.maximum(amplitude, 1e-30))
    return 10 ** (-0.1 * np.maximum(level - 10, 0) / 20)


def chain_taps():
    """Source; a stage of 3x one window late; a stage of 2x that compresses; a stage that only delays two windows."""
    first = 3 * drive(CENTRES - STEP)
    second = 2 * first * squeeze(drive(CENTRES - STEP))
    third = 6 * drive(CENTRES - 3 * STEP) * squeeze(drive(CENTRES - 3 * STEP))
    return [drive(CENTRES).astype(complex), first.astype(complex), second * np.exp(0.4j), third * np.exp(1.1j)]


def test_chain_split_known_answer():
    hold = CENTRES + STEP / 2 <= LOW_HOLD
    settled = hold & (CENTRES > LOW_HOLD - 10e-9)
    # the output answers the input of 150 ns three windows later, 22 dB up the ramp
    split = power_limit.chain_split(CENTRES, chain_taps(), hold, settled, 153e-9)
    assert split == pytest.approx([0.0, -1.2, 0.0], abs=0.01)


def test_chain_split_missing_tap_fails():
    hold = CENTRES + STEP / 2 <= LOW_HOLD
    settled = hold & (CENTRES > LOW_HOLD - 10e-9)
    taps = chain_taps()
    with pytest.raises(measure.MeasureError):
        power_limit.chain_split(CENTRES, taps[:1], hold, settled, 153e-9)
    with pytest.raises(measure.MeasureError):
        power_limit.chain_split(CENTRES, [taps[0], taps[1][:-1]], hold, settled, 153e-9)
    with pytest.raises(measure.MeasureError):
        power_limit.chain_split(CENTRES, taps, hold, np.zeros_like(hold), 153e-9)


# Run folders

TIMING = {"fc": 1.95e9, "p_low": -36, "p_high": 8, "t_rf": 1e-9, "t_rise": 1e-9, "t_low": 40e-9, "t_up": 200e-9,
          "t_high": 40e-9, "t_down": 100e-9, "t_kick": 10e-9, "kick_edge": 2e-10, "kick_width": 1e-9, "i_kick": 0.03}


def write_raw(path, vectors):
    """A binary ngspice raw file of real vectors, as read_raw reads it."""
    names = list(vectors)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def ramp_folder(folder):
    folder.mkdir(parents=True)
    (folder / "timing.txt").write_text("".join(f"{name} = {value}\n" for name, value in TIMING.items()))
    (folder / "post.log").write_text("gain_ss_db = 20.000\np1db_dbm = 14.000\n")
    (folder / "cells.spice").write_text("* The cells of bench ramp\n")
    time = np.arange(0, 400e-9, 20e-12)
    carrier = np.sin(2 * np.pi * TIMING["fc"] * time)
    write_raw(folder / "ramp.raw", {"time": time, "v(rf_src)": 0.01 * carrier, "v(rfout)": 0.1 * carrier})
    return folder


def test_ramp_chain_missing_folder_fails(tmp_path):
    with pytest.raises(power_limit.PowerError, match="missing"):
        power_limit.ramp_chain(tmp_path / "tt", 1.95e9)


def test_chain_study_missing_folder_fails(tmp_path):
    with pytest.raises(power_limit.PowerError, match="missing"):
        power_limit.chain_study(tmp_path / "ramp")
    ramp_folder(tmp_path / "ramp" / "tt")
    with pytest.raises(power_limit.PowerError, match="tt_fc_1.8g"):
        power_limit.chain_study(tmp_path / "ramp")


def test_ramp_chain_missing_node_fails(tmp_path):
    folder = ramp_folder(tmp_path / "tt")
    with pytest.raises(power_limit.PowerError, match="xkotix.drvp"):
        power_limit.ramp_chain(folder, 1.95e9)


def test_ramp_chain_wrong_frequency_fails(tmp_path):
    folder = ramp_folder(tmp_path / "tt_fc_2.3g")
    with pytest.raises(power_limit.PowerError, match="not at 2.3 GHz"):
        power_limit.ramp_chain(folder, 2.3e9)
