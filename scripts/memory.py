#!/usr/bin/env python3
"""make memory: two-tone IMD3 of the extracted core at tt against tone spacing, beside the model's."""

import concurrent.futures
import datetime
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import twotone  # noqa: E402
from twotone import kit, measure  # noqa: E402

ROOT = pathlib.Path(twotone.ROOT)
FOLDER = ROOT / "build" / "memory"
RESULT = ROOT / "results" / "memory.md"
CONFIG = "signoff/kotix.toml"
CORNER = "tt"
MODEL_RUN = ROOT / "build" / "signoff" / "kotix.sim.model" / "spec" / "model" / CORNER
MODEL_FIGURES = ("imd3_dbc", "imd3_lower_dbc", "imd3_upper_dbc", "imd3_in_dbm", "p1db_dbm", "p1db_transistors_dbm",
                 "p1db_error_db", "gain_ss_db")

SPACINGS = (5e6, 20e6, 100e6)
SPREAD_DB = 2.0
IMBALANCE_DB = 0.25

# Five time constants of the cascode gate's 5 kohm and 20 pF before the record,
# and a microsecond of record at every spacing, so that each spacing is read
# from the same settled state over the same time.
SETTLE = 500e-9
RECORD = 1e-6


def tones(spacing):
    """The spacing's tones about 1.95 GHz, settling and recorded for whole spacing periods."""
    return twotone.Tones(spacing=spacing, settle_periods=max(3, math.ceil(spacing * SETTLE - 1e-9)),
                         periods=max(2, math.ceil(spacing * RECORD - 1e-9)))


def printed_figures(path, names, since=None):
    """The "name = number" lines of a log, for the names asked; a stale, missing or garbled log raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    if since is not None and path.stat().st_mtime < since:
        raise measure.MeasureError(f"{path} is older than this run")
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", path.read_text(errors="replace")))
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{path} lacks {', '.join(missing)}")
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise measure.MeasureError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise measure.MeasureError(f"{path}: {name} is not finite")
    return values


def core_body(text, source):
    """The kotix_core subcircuit's lines without comments or blank lines."""
    found = re.search(r"(?ims)^\s*\.subckt\s+kotix_core\b.*?^\s*\.ends\b[^\n]*", text)
    if not found:
        raise measure.MeasureError(f"{source} holds no kotix_core subcircuit")
    return [line.strip() for line in found[0].splitlines() if line.strip() and not line.lstrip().startswith("*")]


# Model bench

def model_run():
    """The model bench at tt through signoff; returns its figures and CPU seconds."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now().timestamp()
    with open(FOLDER / "model_sim.log", "w") as log:
        process = subprocess.Popen(["signoff", "sim", CONFIG, "model", "--corner", CORNER], cwd=ROOT, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise kit.SimulationError(f"signoff sim model exited with {os.waitstatus_to_exitcode(status)}, "
                                  f"see {FOLDER / 'model_sim.log'}")
    figures = printed_figures(MODEL_RUN / "command.log", MODEL_FIGURES, since=started)

    # the model must have been fitted on the core that the transistor runs simulate
    cells = MODEL_RUN / "cells.spice"
    if not cells.is_file():
        raise measure.MeasureError(f"{cells} is missing")
    if core_body(cells.read_text(), cells) != core_body(kit.EXTRACTED_CORE.read_text(), kit.EXTRACTED_CORE):
        raise measure.MeasureError(f"the model ran on another kotix_core than {kit.EXTRACTED_CORE}")
    return figures, usage.ru_utime + usage.ru_stime


# Transistors

def transistor_run(header, spacing, model_gain_db):
    name = f"tone_{spacing / 1e6:g}mhz"
    return twotone.two_tone_at_target(str(FOLDER), name, header, model_gain_db, tones=tones(spacing),
                                      core=kit.EXTRACTED_CORE)


def spreads(rows):
    """Largest less least IMD3 over the spacings, lower and upper product apart."""
    if len(rows) < 2:
        raise measure.MeasureError(f"{len(rows)} spacings cannot show a spread")
    return {side: max(row[f"imd3_{side}_dbc"] for row in rows.values())
            - min(row[f"imd3_{side}_dbc"] for row in rows.values()) for side in ("lower", "upper")}


def spread_verdict(spread):
    worst = max(spread.values())
    text = (f"Over the spacings the lower product moves by {spread['lower']:.2f} dB and the upper by "
            f"{spread['upper']:.2f} dB")
    if worst > SPREAD_DB:
        sides = " and ".join(side for side, value in spread.items() if value > SPREAD_DB)
        return text + f": the spacings differ by more than {SPREAD_DB:g} dB ({sides} product)."
    return text + f", within {SPREAD_DB:g} dB."


# Record

def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def write_result(rows, model, times, cpu):
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = sorted(line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines() if line)
    local = f" with uncommitted changes to {', '.join(changed)}" if changed else ""
    _, _, vdd, temp, _ = kit.corners()[CORNER]
    origin = kit.EXTRACTED_CORE.read_text().splitlines()[0].lstrip("* ").strip()
    start, end = times
    spread = spreads(rows)

    lines = [
        "# Two-tone IMD3 against tone spacing, extracted core at tt",
        "",
        f"Generated by `make memory` (`python3 scripts/memory.py`) on commit {commit}{local}, "
        f"{start:%Y-%m-%d %H:%M} to {end:%H:%M} UTC, at {CORNER} ({vdd:.2f} V, {temp} C, the kit's models from "
        "kotix.kit.corner_header). The core (driver, main stage and C1) is the merged extraction "
        f"build/extracted/kotix_core_merged.spice ({origin}); the bias, detector and mux are circuit/*.sp, "
        "with the levels above from circuit/kotix.sp. Supplies, VSS bond wires, 50 ohm source and load are "
        "those of benches/ramp.sp (scripts/twotone.py's bench).",
        "",
        f"Each spacing settles for at least {SETTLE * 1e9:.0f} ns and is read over {RECORD * 1e6:g} us of whole "
        "spacing periods, at 10 ps steps (gear, reltol 1e-4). The drive is the input per tone at which the model "
        "gives 6 dBm per tone, with one correction run if the mean output per tone misses 6 dBm by more than "
        f"{twotone.TOLERANCE_DB} dB. Both products are read against the weaker output tone, as the model's are; "
        "the model's two tones are equal by construction. "
        "Drift is the spread of IMD3 read over each spacing period of the record alone.",
        "",
        "| | Tones (GHz) | Input per tone (dBm) | Output, lower tone (dBm) | Output, upper tone (dBm) "
        "| IMD3 lower (dBc) | IMD3 upper (dBc) | Drift (dB) | Runs | CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for spacing, row in rows.items():
        plan = tones(spacing)
        lines.append(
            f"| Transistors, {spacing / 1e6:g} MHz | {plan.low / 1e9:.4f} and {plan.high / 1e9:.4f} "
            f"| {row['pin_dbm_per_tone']:.2f} | {row['pout_lower_dbm']:.2f} | {row['pout_upper_dbm']:.2f} "
            f"| {row['imd3_lower_dbc']:.2f} | {row['imd3_upper_dbc']:.2f} | {row['imd3_drift_db']:.2f} "
            f"| {row['runs']} | {cpu[spacing]:.0f} |")
    lines.append(
        f"| Model, memoryless | any | {model['imd3_in_dbm']:.2f} | 6.00 | 6.00 | {model['imd3_lower_dbc']:.2f} "
        f"| {model['imd3_upper_dbc']:.2f} | | | {cpu['model']:.0f} |")
    lines += ["", spread_verdict(spread)]
    uneven = {spacing: row["pout_upper_dbm"] - row["pout_lower_dbm"] for spacing, row in rows.items()
              if abs(row["pout_upper_dbm"] - row["pout_lower_dbm"]) > IMBALANCE_DB}
    for spacing, difference in uneven.items():
        stronger = "upper" if difference > 0 else "lower"
        lines.append(f"At {spacing / 1e6:g} MHz the output tones differ by {abs(difference):.2f} dB, the gain's slope "
                     f"across the band; read against the weaker tone, the {stronger} product carries that "
                     "difference as well.")
    lines += [
        "",
        f"The model is `signoff sim {CONFIG} model --corner {CORNER}` of the same run "
        f"(build/signoff/kotix.sim.model/spec/model/{CORNER}/command.log), fitted on the extracted core's up-ramp: "
        f"imd3_dbc {model['imd3_dbc']:.2f} dBc, model P1dB {model['p1db_dbm']:.2f} dBm against the ramp's "
        f"{model['p1db_transistors_dbm']:.2f} dBm (p1db_error_db {model['p1db_error_db']:.3f}), small-signal gain "
        f"{model['gain_ss_db']:.2f} dB.",
    ]
    text = "\n".join(lines) + "\n"
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text(text)
    return text


def main():
    if not kit.EXTRACTED_CORE.is_file():
        raise kit.SimulationError(f"{kit.EXTRACTED_CORE} is missing (make extraction)")
    start = datetime.datetime.now(datetime.timezone.utc)
    header = twotone.prepare(str(FOLDER))

    cpu = {}
    model, cpu["model"] = kit.timed(f"memory: signoff sim model at {CORNER}", model_run)
    model_gain = twotone.TARGET_DBM - model["imd3_in_dbm"]

    # three ngspice runs at most, one a spacing; a correction run follows in its own thread
    rows, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SPACINGS)) as pool:
        jobs = {spacing: pool.submit(kit.timed, f"memory: two tones {spacing / 1e6:g} MHz apart at {CORNER}",
                                     transistor_run, header, spacing, model_gain)
                for spacing in SPACINGS}
        for spacing, job in jobs.items():
            try:
                rows[spacing], cpu[spacing] = job.result()
            except (kit.SimulationError, measure.MeasureError, OSError) as error:
                failures.append(f"{spacing / 1e6:g} MHz: {error}")
    if failures:
        return twotone.report_failures(failures)

    end = datetime.datetime.now(datetime.timezone.utc)
    print(write_result(rows, model, (start, end), cpu))
    print(f"wrote {RESULT.relative_to(ROOT)}; CPU {sum(cpu.values()):.0f} s, wall {(end - start).total_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    twotone.exit_with(main, "memory")
