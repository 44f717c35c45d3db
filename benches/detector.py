#!/usr/bin/env python3
"""Detector error after one trim at 10 dBm and 27 C, swept 3 to 14 dBm at the corner's temperature."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kotix import measure  # noqa: E402

FREQUENCY = 1.95e9
LOAD_OHM = 50.0
TRIM_DBM = 10.0
SWEEP_DBM = list(range(3, 15))

# Timing in RF cycles. The first powered step starts from zero power and
# gets longer to settle; every step averages its last AVERAGE_CYCLES whole
# cycles so that f0 and 2f0 ripple drop out of the mean.
FIRST_CYCLES = 128
STEP_CYCLES = 72
AVERAGE_CYCLES = 32
RAMP_S = 0.5e-9


def segments(powers_dbm):
    """Start, window start and end of each step, zero power first."""
    period = 1.0 / FREQUENCY
    plan = []
    start = 0.0
    for index, power in enumerate(powers_dbm):
        cycles = FIRST_CYCLES if index == 1 else STEP_CYCLES
        end = start + cycles * period
        plan.append((power, start, end - AVERAGE_CYCLES * period, end))
        start = end
    return plan


def source_pwl(plan):
    """Peak EMF of the 50 ohm Thevenin source for each available power."""
    points = [(0.0, 0.0)]
    for power, start, _, _ in plan:
        emf = 0.0 if power is None else math.sqrt(8.0 * LOAD_OHM * 1e-3 * 10.0 ** (power / 10.0))
        if start > 0.0:
            points.append((start, points[-1][1]))
            points.append((start + RAMP_S, emf))
        else:
            points[-1] = (0.0, emf)
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def deck(header, netlist, plan, title):
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply through the package",
        "vsupply vdd_pad 0 {vdd}",
        "lsupply vdd_pad vdd_r 1n",
        "rsupply vdd_r vdd 0.2",
        "iref vdd iref 50u",
        "",
        "* VSS through four bond wires",
        *(line for wire in range(1, 5) for line in (f"lvss{wire} vss vss_{wire} 0.8n", f"rvss{wire} vss_{wire} 0 0.1")),
        "",
        "* bias and detector",
        "xbias iref vdd vss vss vss vb_drv vb_main vcas vcasd vcas vcas ibdet rep_drv rep_main kotix_bias",
        "xdetector rfout vdd vss ibdet vdet vdref kotix_detector",
        "",
        "* open mux on the outputs",
        "cdet vdet vss 1p",
        "cdref vdref vss 1p",
        "",
        "* replica outputs float behind the open mux",
        "rrep_drv rep_drv vss 1g",
        "rrep_main rep_main vss 1g",
        "",
        "* PA output as a 50 ohm source into the 50 ohm load",
        f"vamplitude amplitude 0 pwl({source_pwl(plan)})",
        f"bsource emf 0 v=v(amplitude)*sin({2.0 * math.pi * FREQUENCY:.8e}*time)",
        f"rsource emf rfout {LOAD_OHM}",
        f"rload rfout 0 {LOAD_OHM}",
        "",
        ".option method=gear reltol=1e-4",
        ".save v(vdet) v(vdref) v(rfout)",
        f".tran 1n {plan[-1][3]:.6e}",
        "",
    ]
    for index, (_, _, window, end) in enumerate(plan):
        for node in ("vdet", "vdref"):
            lines.append(f".meas tran {node}_{index} avg v({node}) from={window:.6e} to={end:.6e}")
        lines.append(f".meas tran vrf_{index} rms v(rfout) from={window:.6e} to={end:.6e}")
    lines += ["", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, header, netlist, powers_dbm, title):
    plan = segments(powers_dbm)
    path = folder / f"{name}.sp"
    path.write_text(deck(header, netlist, plan, title))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error|fatal|failed|aborted", text, re.I | re.M):
        raise RuntimeError(f"{name}: simulation failed, see {log}")

    values = {}
    for match in re.finditer(r"^(vdet|vdref|vrf)_(\d+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        values[(match.group(1), int(match.group(2)))] = float(match.group(3))
    rows = []
    for index, (power, _, _, _) in enumerate(plan):
        try:
            vdet = values[("vdet", index)]
            vdref = values[("vdref", index)]
            vrf = values[("vrf", index)]
        except KeyError:
            raise RuntimeError(f"{name}: missing measurement for step {index}, see {log}")
        if not all(math.isfinite(value) for value in (vdet, vdref, vrf)):
            raise RuntimeError(f"{name}: garbled measurement for step {index}, see {log}")
        delivered_dbm = 10.0 * math.log10(vrf ** 2 / LOAD_OHM / 1e-3) if vrf > 0 else -math.inf
        rows.append((power, delivered_dbm, vdet - vdref))
    return rows


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED", "")

    # trim header: same process, supply and seed at 27 C
    text = header.read_text()
    trim_text, count = re.subn(r"^\s*\.temp\b.*$", ".temp 27", text, flags=re.M | re.I)
    if count == 0:
        trim_text = text.rstrip("\n") + "\n.temp 27\n"
    trim_header = folder / "header_trim.lib"
    trim_header.write_text(trim_text)

    try:
        trim = simulate(folder, "trim", trim_header, netlist, [None, TRIM_DBM],
                        f"detector trim, corner {corner} seed {seed}")
        sweep = simulate(folder, "sweep", header, netlist, [None] + SWEEP_DBM,
                         f"detector sweep, corner {corner} seed {seed}")
    except RuntimeError as failure:
        print(failure, file=sys.stderr)
        return 1

    _, trim_dbm, trim_difference = trim[1]
    # VDET falls below VDREF as power rises, so k is negative
    if trim_difference == 0.0:
        print("trim reading is zero", file=sys.stderr)
        return 1
    k = 1e-3 * 10.0 ** (trim_dbm / 10.0) / trim_difference

    zero_difference = sweep[0][2]
    delivered = np.array([row[1] for row in sweep[1:]])
    differences = np.array([row[2] for row in sweep[1:]])
    try:
        errors = measure.detector_errors_db(delivered, differences, k)
    except measure.MeasureError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1

    print(f"k_mw_per_v = {1e3 * k:.6g}")
    print(f"trim_zero_mv = {1e3 * trim[0][2]:.4f}")
    print(f"zero_mv = {1e3 * zero_difference:.4f}")
    for power, error in zip(SWEEP_DBM, errors):
        print(f"err_{power}dbm = {error:.4f}")
    print(f"error_db = {np.max(np.abs(errors)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
