"""Figures of the ramp bench: P1dB, PAE at P1dB, stress and envelope hysteresis."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from kotix import measure  # noqa: E402

FREQUENCY = 1.95e9
T_ON, T_UP, T_DOWN = 10e-9, 200e-9, 100e-9
WINDOW_CYCLES = 2
LOAD = 50.0


def main(folder):
    vectors = measure.read_raw(os.path.join(folder, "ramp.raw"))
    with open(os.path.join(folder, "listing.txt")) as stream:
        devices = measure.mos_devices(stream.read())
    time = vectors["time"]

    centres, source = measure.cycle_phasors(time, vectors["rf_src"], FREQUENCY, WINDOW_CYCLES)
    _, output = measure.cycle_phasors(time, vectors["rfout"], FREQUENCY, WINDOW_CYCLES)
    period = WINDOW_CYCLES / FREQUENCY
    supply = -(measure.window_means(time, vectors["vdd_src"] * vectors["i(vvdd)"], period)
               + measure.window_means(time, vectors["vddd_src"] * vectors["i(vvddd)"], period))
    count = min(len(centres), len(supply))
    centres, source, output, supply = centres[:count], source[:count], output[:count], supply[:count]

    available = np.abs(source) ** 2 / (8 * LOAD)
    delivered = np.abs(output) ** 2 / (2 * LOAD)
    pin = 10 * np.log10(available / 1e-3)
    pout = 10 * np.log10(np.maximum(delivered, 1e-30) / 1e-3)

    # skip the first windows after the source starts
    up = (centres > T_ON + 2 * period) & (centres < T_ON + T_UP - period)
    down = (centres > T_ON + T_UP + period) & (centres < T_ON + T_UP + T_DOWN - period)
    p1db_out, p1db_in, gain = measure.p1db(pin[up], pout[up])

    up_times = centres[up]
    at_p1db = float(np.interp(p1db_in, pin[up], up_times))
    pae = measure.pae_percent(1e-3 * 10 ** (p1db_out / 10), 1e-3 * 10 ** (p1db_in / 10),
                              float(np.interp(p1db_in, pin[up], supply[up])))

    hysteresis = measure.hysteresis_db(pin[up], (pout - pin)[up], pin[down], (pout - pin)[down],
                                       max(pin[up].min(), pin[down].min()) + 1, p1db_in)

    # 2f0 ripple on the output transformer's centre tap at P1dB
    tap_centres, tap = measure.cycle_phasors(time, vectors["xkotix.tap_out"], 2 * FREQUENCY, 2 * WINDOW_CYCLES)
    tap_2f0 = float(np.interp(at_p1db, tap_centres, np.abs(tap)))

    until = time <= at_p1db + period

    def voltage(node):
        if node in ("0", "gnd"):
            return np.zeros(int(until.sum()))
        if node not in vectors:
            raise measure.MeasureError(f"node {node} is not in the raw file")
        return vectors[node][until]

    ratios = measure.stress_ratios(devices, voltage)
    worst = max(ratios, key=ratios.get)

    print(f"gain_ss_db = {gain:.3f}")
    print(f"p1db_dbm = {p1db_out:.3f}")
    print(f"p1db_in_dbm = {p1db_in:.3f}")
    print(f"pae_p1db_pct = {pae:.3f}")
    print(f"stress_ratio = {ratios[worst]:.4f}")
    print(f"tap_2f0_mv = {1e3 * tap_2f0:.3f}")
    print(f"hysteresis_db = {hysteresis:.3f}")
    print(f"devices_rated = {len(ratios)}")
    detector = [ratio for name, ratio in ratios.items() if ".xdetector." in name]
    if not detector:
        raise measure.MeasureError("no detector device among the rated ones")
    print(f"stress_detector = {max(detector):.4f}")
    print(f"* worst stress: {worst}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        print(f"ramp_post: {error}", file=sys.stderr)
        sys.exit(1)
