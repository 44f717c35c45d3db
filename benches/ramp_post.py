"""Figures of the ramp bench: reference gain, P1dB, PAE, stress, hysteresis, and the kick in the high hold."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from kotix import measure  # noqa: E402

WINDOW_CYCLES = 2
LOAD = 50.0
SETTLED = 10e-9
KICK_WINDOW_CYCLES = 8
SPUR_DELAY = 8e-9
OVERDRIVE_DB = 3.0
HIGHEST = 10e9
TIMING = ("fc", "p_low", "p_high", "t_rf", "t_rise", "t_low", "t_up", "t_high", "t_down", "t_kick", "kick_edge",
          "kick_width", "i_kick")


def full_voltage(vectors, node):
    if node in ("0", "gnd"):
        return np.zeros(len(vectors["time"]))
    if node not in vectors:
        raise measure.MeasureError(f"node {node} is not in the raw file")
    return vectors[node]


def main_node(vectors, side):
    """The main CS drain of one side: named mid on the extraction, a net inside xmain on the schematic."""
    for node in (f"xkotix.xcore.xmain_mid_{side}", f"xkotix.xcore.xmain.mid_{side}"):
        if node in vectors:
            return vectors[node]
    raise measure.MeasureError(f"the main CS drain of side {side} is not in the raw file")


def main(folder):
    plan = measure.read_printed(os.path.join(folder, "timing.txt"), TIMING)
    vectors = measure.read_raw(os.path.join(folder, "ramp.raw"))
    with open(os.path.join(folder, "listing.txt")) as stream:
        devices = measure.mos_devices(stream.read())
    time = vectors["time"]
    frequency = plan["fc"]
    fall = plan["t_low"] + plan["t_up"] + plan["t_high"]

    ramp = measure.RampWindows(time, vectors["rf_src"], vectors["rfout"], frequency, plan["t_low"], WINDOW_CYCLES,
                               SETTLED, LOAD)
    period = ramp.period
    supply = -(measure.window_means(time, vectors["vdd_src"] * vectors["i(vvdd)"], period)
               + measure.window_means(time, vectors["vddd_src"] * vectors["i(vvddd)"], period))
    count = min(len(ramp.centres), len(supply))
    centres, aligned, pout, supply = ramp.centres[:count], ramp.pin[:count], ramp.pout[:count], supply[:count]
    reference, settle, delay = ramp.reference_db, ramp.settle_db, ramp.delay
    up = ramp.between(plan["t_low"], plan["t_low"] + plan["t_up"])[:count]
    down = ramp.between(fall, fall + plan["t_down"])[:count]
    p1db_out, p1db_in, _ = measure.p1db(aligned[up], pout[up], reference_gain_db=reference)

    at_p1db = float(np.interp(p1db_in, aligned[up], centres[up]))
    pae = measure.pae_percent(1e-3 * 10 ** (p1db_out / 10), 1e-3 * 10 ** (p1db_in / 10),
                              float(np.interp(p1db_in, aligned[up], supply[up])))

    gain = pout - aligned
    hysteresis = measure.hysteresis_db(aligned[up], gain[up], aligned[down], gain[down],
                                       max(aligned[up].min(), aligned[down].min()) + 1, p1db_in)

    # 2f0 ripple on the output transformer's centre tap at P1dB
    tap_centres, tap = measure.cycle_phasors(time, vectors["xkotix.tap_out"], 2 * frequency, 2 * WINDOW_CYCLES)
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

    # overdrive: the worst ratio window by window along the up-ramp, against the input it answers
    ramp_end = time <= plan["t_low"] + plan["t_up"]
    trace = measure.stress_trace(devices, lambda node: full_voltage(vectors, node)[ramp_end])
    stress = np.array([np.max(trace[(time[ramp_end] >= centre - period / 2) & (time[ramp_end] < centre + period / 2)])
                       for centre in centres[up]])
    past = p1db_in + OVERDRIVE_DB
    if past > aligned[up].max():
        raise measure.MeasureError(f"the ramp stops at {aligned[up].max():.2f} dBm, short of {past:.2f} dBm")
    stress_past = float(np.max(stress[aligned[up] <= past]))
    rating_in = measure.first_crossing(aligned[up], stress, 1.0)
    reached = rating_in is not None
    if not reached:
        rating_in = float(aligned[up].max())

    # main CS drains at rest and over the window at P1dB
    rest = (time > plan["t_low"] - SETTLED) & (time <= plan["t_low"])
    at = np.abs(time - at_p1db) <= period / 2
    drains = [main_node(vectors, side) for side in "pn"]
    drain_rest = min(float(np.mean(drain[rest])) for drain in drains)
    drain_low = min(float(np.min(drain[at])) for drain in drains)

    print(f"gain_ss_db = {reference:.3f}")
    print(f"ref_settle_db = {settle:.4f}")
    print(f"envelope_delay_ns = {1e9 * delay:.3f}")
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
    print(f"stress_p1db_3db = {stress_past:.4f}")
    print(f"rating_in_dbm = {rating_in:.3f}")
    print(f"rating_reached = {int(reached)}")
    print(f"overdrive_margin_db = {rating_in - p1db_in:.3f}")
    if not reached:
        print("* no device reaches its rating by the ramp's top, so the margin is a lower bound")
    print(f"main_drain_rest_v = {drain_rest:.4f}")
    print(f"main_drain_p1db_min_v = {drain_low:.4f}")

    if plan["i_kick"] == 0:
        return
    # the kick, against the drive's harmonics on the drains' common mode
    kick = plan["t_low"] + plan["t_up"] + plan["t_kick"]
    kick_end = kick + 2 * plan["kick_edge"] + plan["kick_width"]
    span = KICK_WINDOW_CYCLES / frequency
    if kick - span < plan["t_low"] + plan["t_up"] or kick_end + 1 / frequency + span + SPUR_DELAY > fall - span:
        raise measure.MeasureError("the high hold is too short for the kick's windows")
    common = (vectors["xkotix.outp"] + vectors["xkotix.outn"]) / 2
    before = (time >= kick - span) & (time <= kick)
    drive = float(np.ptp(common[before])) / 2
    # the early window starts a period after the kick, so that the residual looks back past it
    early = (kick_end + 1 / frequency, kick_end + 1 / frequency + span)
    ratio = measure.decay_ratio(time, common, early, (fall - span, fall), 1 / frequency)
    times, residual = measure.period_residual(time, common, 1 / frequency)
    kicked = float(np.max(np.abs(residual[(times >= kick) & (times <= early[1])])))
    spur, spur_at = measure.spur_dbc(time, vectors["rfout"], frequency, kick_end + SPUR_DELAY, fall, HIGHEST)

    print(f"drive_cm_mv = {1e3 * drive:.3f}")
    print(f"kick_cm_mv = {1e3 * kicked:.3f}")
    print(f"kick_decay_ratio = {ratio:.4g}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_ghz = {spur_at / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        print(f"ramp_post: {error}", file=sys.stderr)
        sys.exit(1)
