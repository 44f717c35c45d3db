#!/usr/bin/env python3
"""Sequencer through OpenROAD-flow-scripts on sg13g2_stdcell: slack at each library corner and DRC count."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "kotix_seq"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = 2
FLOW_TIMEOUT_S = 900
STEP_TIMEOUT_S = 300


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, workdir, timeout, env=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=workdir, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=timeout, env=env)
        except subprocess.TimeoutExpired:
            fail(f"{command[0]} timed out after {timeout} s, see {log}")
    if result.returncode != 0:
        fail(f"{' '.join(command[:3])} ... exited with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def figure(name, text, log):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        fail(f"{log} holds {len(values)} lines '{name} = X', expected one")
    try:
        return float(values[0])
    except ValueError:
        fail(f"{log}: '{name} = {values[0]}' is not a number")


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        fail(f"{metrics} is missing")
    value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        fail(f"{metrics} has no count of routing violations")
    return value


# The deck's global density rules (Activ, GatPoly and every metal) are for the whole chip, whose fill
# covers the block, and the flow fills no Activ or GatPoly; we run the deck without them.
def layout_violations(platform_dir, gds, workdir):
    deck = platform_dir / "drc" / "sg13g2_minimal.lydrc"
    report = workdir / "drc.lyrdb"
    log = workdir / "drc.log"
    text = run(["klayout", "-b", "-r", str(deck), "-rd", f"in_gds={gds}", "-rd", f"report_file={report}",
                "-rd", "densityRules=false"], log, workdir, STEP_TIMEOUT_S)
    counts = re.findall(r"^Number of DRC errors: (\d+)$", text, re.MULTILINE)
    if len(counts) != 1 or not report.is_file():
        fail(f"the DRC deck did not finish, see {log}")
    items = len(re.findall(r"<item>", report.read_text(errors="replace")))
    if items != int(counts[0]):
        fail(f"the DRC deck counts {counts[0]} errors but {report} lists {items}")
    return items


def corner_slack(corner, platform_dir, results, workdir):
    log = workdir / f"timing_{corner}.log"
    env = dict(os.environ,
               KOTIX_LIBERTY=str(platform_dir / "lib" / LIBERTY[corner]),
               KOTIX_RESULTS=str(results),
               KOTIX_SDC=str(FLOW / "constraint.sdc"))
    text = run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(FLOW / "timing.tcl")],
               log, workdir, STEP_TIMEOUT_S, env)
    if figure("constrained", text, log) != 1:
        fail(f"check_setup finds unconstrained paths at the {corner} corner, see {log}")
    return min(figure("setup_slack_ns", text, log), figure("hold_slack_ns", text, log))


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    if not (flow_home / "Makefile").is_file():
        fail(f"no OpenROAD-flow-scripts Makefile under FLOW_HOME {flow_home}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the path")

    # Synthesis to GDS, with every work folder under ours
    run(["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}",
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={workdir}", f"NUM_CORES={THREADS}", "finish"],
        workdir / "flow.log", workdir, FLOW_TIMEOUT_S)
    results = workdir / "results" / PLATFORM / DESIGN / "base"
    logs = workdir / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow left no {name} in {results}")

    platform_dir = flow_home / "platforms" / PLATFORM
    violations = route_violations(logs) + layout_violations(platform_dir, results / "6_final.gds", workdir)
    slack = {corner: corner_slack(corner, platform_dir, results, workdir) for corner in LIBERTY}

    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
