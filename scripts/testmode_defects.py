"""make defects: the testmode bench on copies of the project, each with one die defect planted."""

import concurrent.futures
import datetime
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kotix import kit, measure  # noqa: E402

DEFECTS = ROOT / "tests" / "cases" / "defects"
FOLDER = ROOT / "build" / "defects"
RESULTS = ROOT / "results" / "testmode_defects.md"
DECK = ROOT / "benches" / "testmode.sp"
WORKERS = 8
COPIED = ["circuit", "benches", "signoff", "rtl", "kotix", "build/cosim/kotix_seq_cosim.so"]

# reading printed by the deck, its limit's name in the deck, unit
READINGS = [("idd_off_ma", "idd_off", "mA"), ("drv_step_ma", "drv_step", "mA"), ("main_step_ma", "main_step", "mA"),
            ("vcas_v", "vcas", "V"), ("iq_drv_ua", "iq_drv", "uA"), ("iq_main_ua", "iq_main", "uA"),
            ("vb_main_v", "vb_main", "V"), ("det_zero_mv", "det_zero", "mV"), ("vdref_drop_v", "vdref_drop", "V")]

# the defect that a DC screen is not expected to see
UNSEEN = {"main_cs_one_finger_missing"}


def deck_limits():
    text = DECK.read_text()
    found = {name: float(value) for name, value in re.findall(r"(\w+_(?:min|max))=([-+0-9.eE]+)", text)}
    missing = [key for _, key, _ in READINGS for end in ("_min", "_max") if key + end not in found]
    if missing:
        raise SystemExit(f"defects: {DECK} sets no {', '.join(missing)}")
    return {key: (found[key + "_min"], found[key + "_max"]) for _, key, _ in READINGS}


# A copy of the project with one patch applied

def project_copy(name, patch):
    copy = FOLDER / name / "project"
    shutil.rmtree(copy, ignore_errors=True)
    for part in COPIED:
        source = ROOT / part
        if not source.exists():
            raise SystemExit(f"defects: {source} is missing (make cosim builds the sequencer)")
        target = copy / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, target)
    if patch is not None:
        result = subprocess.run(["patch", "-p1", "--quiet", "--input", str(patch)], cwd=copy,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"defects: {patch.name} does not apply: {result.stdout}{result.stderr}")
    return copy


def run(name, copy, corner):
    out = FOLDER / name / corner
    command = ["signoff", "sim", "signoff/kotix.toml", "testmode", "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    log = out / "spec" / "testmode" / corner / "run.log"
    try:
        values = measure.read_printed(log, [reading for reading, _, _ in READINGS] + ["fails"])
    except measure.MeasureError as error:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:]
        return name, corner, None, f"{error}; {' '.join(tail)}"
    return name, corner, values, ""


def outside(values, limits):
    return [(reading, values[reading], unit) for reading, key, unit in READINGS
            if not limits[key][0] <= values[reading] <= limits[key][1]]


def main():
    corners = list(kit.corners())
    limits = deck_limits()
    patches = sorted(DEFECTS.glob("*.patch"))
    if not patches:
        raise SystemExit(f"defects: no patches in {DEFECTS}")
    cases = [("good_die", None)] + [(patch.stem, patch) for patch in patches]
    copies = {name: project_copy(name, patch) for name, patch in cases}

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run, name, copies[name], corner) for name, _ in cases for corner in corners]
        results = {}
        for job in concurrent.futures.as_completed(jobs):
            name, corner, values, error = job.result()
            results[name, corner] = (values, error)
            kit.announce(f"{name} at {corner}: " + (error or f"fails = {values['fails']:g}"))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)results"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if changed:
        commit += "-dirty"
    lines = ["# Test mode against planted die defects", "",
             f"Run by `make defects` on {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC "
             f"from commit {commit} (a -dirty suffix marks uncommitted changes outside results/), schematic. Each defect is a patch "
             "under tests/cases/defects applied to a copy of the project, and the testmode bench runs once at "
             "each corner with no mismatch. A defect is caught where at least one reading leaves its "
             "production limit.", "",
             "| Defect | " + " | ".join(corners) + " | Verdict |",
             "|---|" + "---|" * len(corners) + "---|"]
    misses = []
    for name, _ in cases:
        cells, caught = [], []
        for corner in corners:
            values, error = results[name, corner]
            if values is None:
                cells.append(f"run failed: {error}")
                caught.append(None)
                continue
            out = outside(values, limits)
            cells.append("; ".join(f"{reading} {value:.4g} {unit}" for reading, value, unit in out) or "all within")
            caught.append(values["fails"] > 0)
        if None in caught:
            verdict = "not decided, a run failed"
        elif name == "good_die":
            verdict = "passes" if not any(caught) else "fails a good die"
        elif all(caught):
            verdict = "caught at every corner"
        elif name in UNSEEN and not any(caught):
            verdict = "not seen, as expected of a DC screen"
        else:
            verdict = "missed at " + ", ".join(c for c, hit in zip(corners, caught) if not hit)
        if verdict.startswith(("missed", "not decided", "fails")):
            misses.append(name)
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {verdict} |")
    lines += ["", "Limits: " + "; ".join(f"{reading} {limits[key][0]:g} to {limits[key][1]:g} {unit}"
                                           for reading, key, unit in READINGS) + "."]
    RESULTS.parent.mkdir(exist_ok=True)
    RESULTS.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if misses:
        print(f"defects: missed or undecided: {', '.join(misses)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
