"""Figures of the function bench: the main drains' kicks at idle and spurs at RFOUT in the CW."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from kotix import measure  # noqa: E402

# The idle steps grow to 1 ns once a ring has died, so the windows are long
# enough to hold at least 20 points.
KICK_WINDOW = 20e-9
LATE = 40e-9
SPUR_START = 50e-9
HIGHEST = 10e9
TIMING = ("fc", "t_rf", "t_kick_cm", "t_kick_diff", "kick_edge", "kick_width", "i_kick")


def vector(vectors, name):
    if name not in vectors:
        raise measure.MeasureError(f"{name} is not in the raw file")
    return vectors[name]


def main(folder):
    plan = measure.read_printed(os.path.join(folder, "timing.txt"), TIMING)
    vectors = measure.read_raw(os.path.join(folder, "function.raw"))
    time = vector(vectors, "time")
    outp, outn = vector(vectors, "xkotix.outp"), vector(vectors, "xkotix.outn")
    if plan["t_kick_diff"] < plan["t_kick_cm"] + LATE + 2 * KICK_WINDOW or plan["t_rf"] < plan["t_kick_diff"] + LATE + 2 * KICK_WINDOW:
        raise measure.MeasureError("the kicks are too close to each other or to the RF")

    common, differential = (outp + outn) / 2, outp - outn
    for mode, signal, start in (("cm", common, plan["t_kick_cm"]), ("diff", differential, plan["t_kick_diff"])):
        end = start + 2 * plan["kick_edge"] + plan["kick_width"]
        early = (end, end + KICK_WINDOW)
        late = (end + LATE, end + LATE + KICK_WINDOW)
        print(f"kick_{mode}_mv = {1e3 * measure.residual_rms(time, signal, *early):.4f}")
        print(f"kick_{mode}_decay_ratio = {measure.decay_ratio(time, signal, early, late):.4g}")
        if mode == "cm":
            # common-mode kick seen differentially
            print(f"kick_cm_to_diff_mv = {1e3 * measure.residual_rms(time, differential, *early):.4f}")

    spur, spur_at = measure.spur_dbc(time, vector(vectors, "rfout"), plan["fc"], plan["t_rf"] + SPUR_START, float(time[-1]), HIGHEST)
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_ghz = {spur_at / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        print(f"function_post: {error}", file=sys.stderr)
        sys.exit(1)
