#!/usr/bin/env python3
"""P1dB of the whole circuit from settled CW steps, against the ramp bench's, at one corner."""

import argparse
import concurrent.futures
import datetime
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kotix import kit, measure  # noqa: E402

LOAD = 50.0
SOURCE_START = 1e-9
EDGE = 0.5e-9
FIRST_STEP = 40e-9
STEP = 20e-9
LAST_CYCLES = 8


def spice_options():
    with open(ROOT / "signoff" / "kotix.toml", "rb") as stream:
        return ".option " + tomllib.load(stream)["spice"]["options"]


def emf(level_dbm):
    """Open-circuit peak voltage of a 50 ohm source with this available power."""
    return 2 * math.sqrt(2 * LOAD * 1e-3 * 10 ** (level_dbm / 10))


def steps(start_dbm, stop_dbm):
    """(level, start, end) of each 1 dB step; the first is longer, since the networks start from rest."""
    plan, begin = [], SOURCE_START
    for index, level in enumerate(range(start_dbm, stop_dbm + 1)):
        end = begin + (FIRST_STEP if index == 0 else STEP)
        plan.append((level, begin, end))
        begin = end
    return plan


def cw_deck(corner, plan, frequency, core):
    points = [(0.0, 0.0)]
    for level, begin, _ in plan:
        points += [(begin, points[-1][1]), (begin + EDGE, emf(level))]
    envelope = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    wires = [line for wire in range(1, 5) for line in (f"lvss{wire} vss vss_{wire} 0.8n", f"rvss{wire} vss_{wire} 0 0.1")]
    lines = [
        f"* Kotix stepped CW at {frequency / 1e9:.4g} GHz, corner {corner}",
        kit.corner_header(corner),
        kit.circuit(core).rstrip("\n"),
        "",
        "vvdd vdd_src 0 {vdd}",
        "rvdd vdd_src vdd_feed 0.2",
        "lvdd vdd_feed vdd 1n",
        "vvddd vddd_src 0 {vddd}",
        "rvddd vddd_src vddd 1",
        "iiref vdd iref 50u",
        *wires,
        "vsel sel_src 0 0",
        *(f"rsel{index} sel_src sel{index} 1k" for index in range(6)),
        "rdrv_off sel_src drv_off 1k",
        "rmain_off sel_src main_off 1k",
        "ctest test 0 2p",
        "",
        f"venvelope envelope 0 pwl({envelope})",
        f"brf rf_src 0 v='v(envelope)*sin({2 * math.pi * frequency:.10e}*(time - {SOURCE_START:.6e}))'",
        "rrf rf_src rfin 50",
        "rload rfout 0 50",
        "xkotix rfin rfout vdd vddd vss iref test sel0 sel1 sel2 sel3 sel4 sel5 drv_off main_off 0 0 kotix",
        "",
        spice_options(),
        ".save v(rf_src) v(rfout)",
        f".tran 20p {plan[-1][2]:.6e} 0 20p",
        ".control",
        "run",
        "write cw.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramp_deck(corner, frequency, core):
    """The ramp bench's own deck behind the corner's header, with fc set as a row's at would set it."""
    body = (ROOT / "benches" / "ramp.sp").read_text()
    title, body = body.split("\n", 1)
    body = kit.with_circuit(body, kit.circuit(core), "benches/ramp.sp")
    if not re.search(r"(?m)^\.end\s*$", body):
        raise kit.SimulationError("the ramp deck has no .end line")
    body = re.sub(r"(?m)^\.end\s*$", f".param fc={frequency:.6g}\n.end", body)
    return f"{title}, corner {corner}\n{kit.corner_header(corner)}{spice_options()}\n{body}"


def cw_figures(folder, plan, frequency):
    vectors = measure.read_raw(folder / "cw.raw")
    time = vectors["time"]
    if time[-1] < plan[-1][2] * (1 - 1e-9):
        raise kit.SimulationError(f"the CW run stopped at {time[-1]:.4g} s")
    span = LAST_CYCLES / frequency
    levels, outputs, drift = [], [], 0.0
    for level, _, end in plan:
        end = min(end, time[-1])
        gains = []
        for stop in (end - span, end):
            _, _, _, source = measure.harmonic_residual(time, vectors["rf_src"], stop - span, stop, frequency, frequency)
            _, _, _, output = measure.harmonic_residual(time, vectors["rfout"], stop - span, stop, frequency, frequency)
            available = abs(source[0]) ** 2 / (8 * LOAD)
            delivered = abs(output[0]) ** 2 / (2 * LOAD)
            gains.append((measure.dbm(available), measure.dbm(delivered)))
        drift = max(drift, abs((gains[1][1] - gains[1][0]) - (gains[0][1] - gains[0][0])))
        levels.append(gains[1][0])
        outputs.append(gains[1][1])
    p1db_out, p1db_in, reference = measure.p1db(levels, outputs, reference_gain_db=outputs[0] - levels[0])
    return {"cw_gain_ss_db": reference, "cw_p1db_dbm": p1db_out, "cw_p1db_in_dbm": p1db_in, "cw_step_drift_db": drift}


def ramp_figures(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ramp_post.py")], capture_output=True, text=True,
                            env=os.environ | {"SIGNOFF_DIR": str(folder)})
    if result.returncode != 0:
        raise measure.MeasureError(f"ramp post script failed: {result.stderr.strip()}")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    for name in ("gain_ss_db", "p1db_dbm", "p1db_in_dbm"):
        if name not in figures:
            raise measure.MeasureError(f"the ramp post script printed no {name}")
    return {"ramp_" + name: figures[name] for name in ("gain_ss_db", "p1db_dbm", "p1db_in_dbm", "ref_settle_db",
                                                         "envelope_delay_ns") if name in figures}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners()))
    parser.add_argument("--frequency", type=float, default=1.95e9)
    parser.add_argument("--start", type=int, default=-36, help="first CW level, dBm available")
    parser.add_argument("--stop", type=int, default=4, help="last CW level, dBm available")
    parser.add_argument("--schematic", action="store_true", help="circuit/kotix_core.sp in place of the extracted core")
    arguments = parser.parse_args()

    core = None if arguments.schematic else kit.EXTRACTED_CORE
    circuit = "schematic core" if core is None else f"extracted core {core.relative_to(ROOT)}"
    folder = ROOT / "build" / "cw_check" / (f"{arguments.corner}_{arguments.frequency / 1e9:g}ghz"
                                            + ("_schematic" if core is None else ""))
    plan = steps(arguments.start, arguments.stop)
    start = datetime.datetime.now(datetime.timezone.utc)
    jobs = {"cw": cw_deck(arguments.corner, plan, arguments.frequency, core),
            "ramp": ramp_deck(arguments.corner, arguments.frequency, core)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(kit.run, deck, folder / name, name) for name, deck in jobs.items()}
        seconds = {name: run.result()[1] for name, run in runs.items()}

    figures = cw_figures(folder / "cw", plan, arguments.frequency)
    figures.update(ramp_figures(folder / "ramp"))
    figures["p1db_difference_db"] = figures["ramp_p1db_dbm"] - figures["cw_p1db_dbm"]
    figures["cw_cpu_s"], figures["ramp_cpu_s"] = seconds["cw"], seconds["ramp"]

    end = datetime.datetime.now(datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    print(f"corner {arguments.corner}, {arguments.frequency / 1e9:g} GHz, {circuit}, CW from {arguments.start} to "
          f"{arguments.stop} dBm in 1 dB steps of {STEP * 1e9:g} ns, runs in {folder}")
    print(f"commit {commit}, {start:%Y-%m-%d %H:%M} to {end:%H:%M} UTC")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, measure.MeasureError) as error:
        print(f"cw_check: {error}", file=sys.stderr)
        sys.exit(1)
