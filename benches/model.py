#!/usr/bin/env python3
"""Behavioural model bench: the up-ramp and S21 on the transistors, the fit, and the model's figures."""

import csv
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kotix import kit, measure, model  # noqa: E402
from kotix.kit import bench_deck, upper_levels  # noqa: E402

RAMP_DECK = ROOT / "benches" / "ramp.sp"
SPARAM_DECK = ROOT / "benches" / "sparam.sp"

CARRIER = 1.95e9
BAND = (1.8e9, 2.05e9, 2.3e9)
WINDOW_CYCLES = 2
SETTLED = 10e-9
TONE_DBM = 6.0
AVERAGE_DBM = 8.0

# The model's ramp is the ramp bench's up-ramp, cut short after it: no high
# hold, no kick and no down-ramp.
UP_RAMP = {"t_high": "1n", "t_down": "1n", "i_kick": "0"}

FAILURES = re.compile(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small|no such file|"
                      r"could not find a valid modelname|unable to find definition")


class BenchError(RuntimeError):
    """A simulation of the model bench that failed or left nothing to read."""


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if found := FAILURES.search(text):
        raise BenchError(f"{name}: ngspice reports '{found[0].strip()}', see {log}")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return text


def transistor_ramp(folder, header, netlist, top):
    control = """
.control
save v(rf_src) v(rfout)
run
print fc t_low t_up > model_timing.txt
write model_ramp.raw v(rf_src) v(rfout)
.endc
"""
    simulate(folder, "model_ramp", bench_deck(RAMP_DECK, header, netlist, top, UP_RAMP, control))
    plan = measure.read_printed(folder / "model_timing.txt", ("fc", "t_low", "t_up"))
    if abs(plan["fc"] - CARRIER) > 1:
        raise BenchError(f"the ramp runs at {plan['fc']:g} Hz, not at {CARRIER:g}")
    vectors = measure.read_raw(folder / "model_ramp.raw")
    windows = measure.RampWindows(vectors["time"], vectors["rf_src"], vectors["rfout"], CARRIER, plan["t_low"],
                                  WINDOW_CYCLES, SETTLED)
    up = windows.between(plan["t_low"], plan["t_low"] + plan["t_up"])
    return windows, up


def transistor_s21(folder, header, netlist, top):
    control = """
.control
sp lin 71 1.7g 2.4g
wrdata model_s21.txt s_2_1
.endc
"""
    simulate(folder, "model_sparam", bench_deck(SPARAM_DECK, header, netlist, top, {}, control))
    columns = measure.read_wrdata_complex(folder / "model_s21.txt", ["s21"])
    return columns["x"], columns["s21"]


def write_curves(folder, windows, up, fitted):
    """AM-AM and AM-PM of the transistors and of the model, for the datasheet's plots."""
    pin, pout, phase = windows.pin[up], windows.pout[up], windows.phase[up]
    gain = fitted.gain_db(pin)
    shift = fitted.phase_deg(pin)
    with open(folder / "model_curves.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["pin_dbm", "pout_dbm", "phase_deg", "model_pout_dbm", "model_phase_deg"])
        for row in zip(pin, pout, np.degrees(phase - phase[0]), pin + gain, shift):
            writer.writerow([f"{value:.5f}" for value in row])


def main():
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / "kotix_top.sp"
    top.write_text(upper_levels(netlist.read_text()))

    # transistors
    windows, up = transistor_ramp(folder, header, netlist, top)
    frequency, s21 = transistor_s21(folder, header, netlist, top)
    p1db_out, p1db_in, _ = measure.p1db(windows.pin[up], windows.pout[up], reference_gain_db=windows.reference_db)

    # fit and predictions
    fitted = model.fit(windows.pin[up], windows.pout[up], windows.phase[up])
    write_curves(folder, windows, up, fitted)
    model_out, model_in = model.p1db(fitted)
    tones = model.two_tone(fitted, TONE_DBM)
    signal = model.qam16_signal()
    spectra = {carrier: model.aclr(fitted, AVERAGE_DBM, signal, model.response_from_s21(frequency, s21, carrier))
               for carrier in BAND}
    band = model.band_gain(frequency, s21)

    print(f"gain_ss_db = {windows.reference_db:.3f}")
    print(f"model_gain_ss_db = {fitted.small_signal_gain_db:.3f}")
    print(f"s21_1950_db = {np.interp(CARRIER, frequency, 20 * np.log10(np.abs(s21))):.3f}")
    print(f"p1db_transistors_dbm = {p1db_out:.3f}")
    print(f"p1db_transistors_in_dbm = {p1db_in:.3f}")
    print(f"p1db_dbm = {model_out:.3f}")
    print(f"p1db_in_dbm = {model_in:.3f}")
    print(f"p1db_error_db = {abs(model_out - p1db_out):.3f}")
    print(f"fit_top_dbm = {10 * np.log10(fitted.top_mw):.3f}")
    print(f"imd3_dbc = {tones['imd3_dbc']:.3f}")
    print(f"imd3_lower_dbc = {tones['imd3_lower_dbc']:.3f}")
    print(f"imd3_upper_dbc = {tones['imd3_upper_dbc']:.3f}")
    print(f"imd3_in_dbm = {tones['input_dbm']:.3f}")
    for carrier, figures in spectra.items():
        print(f"aclr_{carrier / 1e6:.0f}_dbc = {figures['aclr_dbc']:.3f}")
    print(f"aclr_dbc = {max(figures['aclr_dbc'] for figures in spectra.values()):.3f}")
    print(f"aclr_in_dbm = {spectra[BAND[1]]['input_dbm']:.3f}")
    print(f"aclr_floor_dbc = {spectra[BAND[1]]['floor_dbc']:.3f}")
    print(f"gain_min_db = {band['gain_min_db']:.3f}")
    print(f"gain_max_db = {band['gain_max_db']:.3f}")
    print(f"gain_spread_db = {band['gain_spread_db']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, kit.SimulationError, measure.MeasureError, model.ModelError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
