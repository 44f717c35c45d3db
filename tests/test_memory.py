"""Known-answer tests of the two-tone measurement and the memory check (scripts/twotone.py, scripts/memory.py)."""

import math
import os

import numpy as np
import pytest

from kotix import kit, measure
from tests.loader import load


twotone = load("twotone")
memory = load("memory")


def record(tones, lower, upper, product_lower, product_upper, stop=None):
    """Output voltage of two tones and their third-order products, peak volts, on a 5 ps grid."""
    time = np.arange(0, stop or tones.stop, 5e-12)
    signal = (lower * np.cos(2 * np.pi * tones.low * time) + upper * np.sin(2 * np.pi * tones.high * time)
              + product_lower * np.cos(2 * np.pi * (2 * tones.low - tones.high) * time + 0.3)
              + product_upper * np.cos(2 * np.pi * (2 * tones.high - tones.low) * time - 1.1))
    return time, signal


# Tones

def test_tones_about_the_centre():
    tones = twotone.Tones(spacing=5e6, settle_periods=3, periods=5)
    assert (tones.low, tones.high) == (1.9475e9, 1.9525e9)
    assert tones.settle == pytest.approx(600e-9)
    assert tones.stop == pytest.approx(1.6e-6)
    assert (twotone.TONES.low, twotone.TONES.high) == (1.9e9, 2.0e9)


@pytest.mark.parametrize("fields", [{"spacing": 0}, {"spacing": 3e9}, {"periods": 0}, {"settle_periods": 2.5}])
def test_tones_refuse_a_bad_plan(fields):
    with pytest.raises(kit.SimulationError):
        twotone.Tones(**fields)


@pytest.mark.parametrize("spacing, settle, periods", [(5e6, 3, 5), (20e6, 10, 20), (100e6, 50, 100)])
def test_memory_plan_settles_500_ns_and_records_1_us(spacing, settle, periods):
    tones = memory.tones(spacing)
    assert (tones.settle_periods, tones.periods) == (settle, periods)
    assert tones.settle >= 500e-9 * (1 - 1e-9)
    assert tones.periods * tones.period == pytest.approx(1e-6)


# Products

def test_imd3_sides_against_the_weaker_tone():
    tones = twotone.Tones(spacing=20e6)
    time, signal = record(tones, 1.0, 0.9, 0.009, 0.027, stop=2 * tones.period)
    lower, upper = twotone.imd3_sides(time, signal, tones.low, tones.high)
    assert lower == pytest.approx(-40.0, abs=0.01)
    assert upper == pytest.approx(20 * math.log10(0.03), abs=0.01)


def test_imd3_sides_fail_without_tones_or_with_garbage():
    tones = twotone.Tones(spacing=20e6)
    time = np.arange(0, tones.period, 5e-12)
    with pytest.raises(measure.MeasureError):
        twotone.imd3_sides(time, np.zeros(time.size), tones.low, tones.high)
    signal = np.cos(2 * np.pi * tones.low * time)
    signal[10] = np.nan
    with pytest.raises(measure.MeasureError):
        twotone.imd3_sides(time, signal, tones.low, tones.high)


def test_measure_two_tone_known_answer():
    tones = twotone.Tones(spacing=20e6, settle_periods=1, periods=2)
    # 1 V peak into 50 ohm is 10 mW, 10 dBm
    time, signal = record(tones, 1.0, 10 ** (-0.5 / 20), 0.01, 0.003)
    figures = twotone.measure_two_tone(time, signal, np.full(time.size, 0.1), -10.0, tones)
    assert figures["pout_lower_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["pout_upper_dbm"] == pytest.approx(9.5, abs=0.01)
    assert figures["imd3_lower_dbc"] == pytest.approx(-39.5, abs=0.01)
    assert figures["imd3_upper_dbc"] == pytest.approx(20 * math.log10(0.003) + 0.5, abs=0.01)
    assert figures["imd3_dbc"] == pytest.approx(figures["imd3_lower_dbc"])
    assert figures["imd3_drift_db"] == pytest.approx(0, abs=1e-6)
    assert figures["supply_mw"] == pytest.approx(100)


def test_measure_two_tone_fails_on_a_short_record():
    tones = twotone.Tones(spacing=20e6, settle_periods=1, periods=2)
    time, signal = record(tones, 1.0, 1.0, 0.01, 0.01, stop=2 * tones.period)
    with pytest.raises(measure.MeasureError):
        twotone.measure_two_tone(time, signal, np.zeros(time.size), -10.0, tones)


# Model log

LOG = "imd3_dbc = -30.877\nimd3_lower_dbc = -30.877\nimd3_in_dbm = -15.657\n"


def test_printed_figures_known_answer(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    assert memory.printed_figures(log, ("imd3_dbc", "imd3_in_dbm")) == {"imd3_dbc": -30.877, "imd3_in_dbm": -15.657}


@pytest.mark.parametrize("text", ["", LOG.replace("imd3_in_dbm", "imd3_out_dbm"), LOG.replace("-15.657", "nan"),
                                  LOG.replace("-15.657", "-15.6.57")])
def test_printed_figures_fail_on_a_missing_or_garbled_figure(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(measure.MeasureError):
        memory.printed_figures(log, ("imd3_dbc", "imd3_in_dbm"))


def test_printed_figures_fail_on_a_missing_or_stale_log(tmp_path):
    with pytest.raises(measure.MeasureError):
        memory.printed_figures(tmp_path / "command.log", ("imd3_dbc",))
    log = tmp_path / "command.log"
    log.write_text(LOG)
    os.utime(log, (1e9, 1e9))
    with pytest.raises(measure.MeasureError):
        memory.printed_figures(log, ("imd3_dbc",), since=2e9)


def test_core_body_ignores_comments_only():
    core = ".subckt kotix_core a b\nX0 a b m=2\n.ends kotix_core\n"
    assert memory.core_body("* cells\n* kotix_core\n" + core + "\n.subckt other\n.ends\n", "cells") == (
        memory.core_body("* extracted\n" + core.replace("X0", "* merged\nX0"), "core"))
    assert memory.core_body(core, "a") != memory.core_body(core.replace("m=2", "m=3"), "b")
    with pytest.raises(measure.MeasureError):
        memory.core_body(".subckt kotix_main a b\n.ends\n", "other")


# Spread over the spacings

def rows(*pairs):
    return {spacing: {"imd3_lower_dbc": lower, "imd3_upper_dbc": upper}
            for spacing, (lower, upper) in zip((5e6, 20e6, 100e6), pairs)}


def test_spread_within_and_beyond_two_db():
    spread = memory.spreads(rows((-31.0, -30.0), (-30.2, -29.5), (-29.5, -31.0)))
    assert spread == pytest.approx({"lower": 1.5, "upper": 1.5})
    assert "within 2 dB" in memory.spread_verdict(spread)
    spread = memory.spreads(rows((-33.0, -30.0), (-30.2, -29.5), (-30.5, -30.4)))
    assert spread["lower"] == pytest.approx(2.8)
    verdict = memory.spread_verdict(spread)
    assert "more than 2 dB (lower product)" in verdict


def test_spread_needs_two_spacings():
    with pytest.raises(measure.MeasureError):
        memory.spreads(rows((-31.0, -30.0)))
