#!/usr/bin/env python3
"""Sequencer RTL in Icarus: the self-checking bench and the reset test, as one count of failed checks."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kotix_seq.sv"
BENCHES = {
    "kotix_seq_tb": ROOT / "benches" / "kotix_seq_tb.sv",
    "kotix_seq_reset_tb": ROOT / "benches" / "kotix_seq_reset_tb.sv",
}
TIMEOUT_S = 300


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def figure(name, text, log):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        fail(f"{log} holds {len(values)} lines '{name} = N', expected one")
    return int(values[0])


def run(command, log, workdir):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} timed out after {TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(top, source, workdir):
    image = workdir / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), str(source), str(RTL)],
        workdir / f"{top}_compile.log", workdir)
    log = workdir / f"{top}.log"
    output = run(["vvp", "-n", str(image)], log, workdir)

    # A bench that stops early or miscounts is a failed run, not a figure
    if not re.search(rf"^{top} done$", output, re.MULTILINE):
        fail(f"{top} did not reach its end, see {log}")
    checks = figure("checks", output, log)
    failures = figure("failures", output, log)
    listed = len(re.findall(r"^FAIL at ", output, re.MULTILINE))
    if checks == 0:
        fail(f"{top} made no checks")
    if listed != failures:
        fail(f"{top} counts {failures} failures but lists {listed}")
    print(f"{top}: {failures} of {checks} checks failed", file=sys.stderr)
    return failures


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the path")

    total = sum(simulate(top, source, workdir) for top, source in BENCHES.items())
    print(f"failures = {total}")


if __name__ == "__main__":
    main()
