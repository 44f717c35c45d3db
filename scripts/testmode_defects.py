"""make defects: the testmode bench on copies of the project, each with one die defect planted."""

import concurrent.futures
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kotix import kit, measure  # noqa: E402
from testmode import READINGS, deck_limits  # noqa: E402

DEFECTS = ROOT / "tests" / "cases" / "defects"
FOLDER = ROOT / "build" / "defects"
RESULTS = ROOT / "results" / "testmode_defects.md"
WORKERS = 8

# the defect that a DC screen is not expected to see
UNSEEN = {"main_cs_one_finger_missing"}


# A copy of the project with one patch applied

def project_copy(name, patch):
    copy = kit.tree_copy(FOLDER / name / "project", built=["build/cosim/kotix_seq_cosim.so"])
    if patch is not None:
        result = subprocess.run(["patch", "-p1", "--quiet", "--input", str(patch)], cwd=copy,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"defects: {patch.name} does not apply: {result.stdout}{result.stderr}")
    return copy


def run(name, copy, corner):
    out = FOLDER / name / corner
    # A defect is a patch to the schematic, so the bench runs on the schematic: with the drawn
    # core's layout key, signoff would simulate its unpatched extraction instead.
    command = ["signoff", "sim", "signoff/kotix.toml", "testmode", "--corner", corner, "--samples", "0",
               "--schematic", "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    log = out / "spec" / "testmode" / corner / "run.log"
    try:
        values = measure.read_printed(log, [reading for _, reading, _, _ in READINGS] + ["fails"])
    except measure.MeasureError as error:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:]
        return name, corner, None, f"{error}; {' '.join(tail)}"
    return name, corner, values, ""


def outside(values, limits):
    return [(reading, values[reading], unit) for _, reading, unit, key in READINGS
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
                                           for _, reading, unit, key in READINGS) + "."]
    RESULTS.parent.mkdir(exist_ok=True)
    RESULTS.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if misses:
        print(f"defects: missed or undecided: {', '.join(misses)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
