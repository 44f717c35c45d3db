"""Each block's shortest sign-off bench at the crossings of process, passives, supply and temperature."""

import concurrent.futures
import datetime
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kotix import kit  # noqa: E402

CONFIG = ROOT / "signoff" / "kotix.toml"
FOLDER = ROOT / "build" / "crossings"
RESULTS = ROOT / "results" / "crossings.md"
WORKERS = 2


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    vdd: float
    vddd: float
    temp: float
    about: str


CROSSINGS = [
    Crossing("ss_cold_typ", "ss", "typ", 1.65, 1.08, -40, "slow and cold, typical passives"),
    Crossing("ss_cold_wcs", "ss", "wcs", 1.65, 1.08, -40, "slow and cold, slow passives (the ss_cold corner)"),
    Crossing("ff_hot_low", "ff", "bcs", 1.65, 1.08, 105, "fast and hot at low supply"),
    Crossing("ss_cold_bcs", "ss", "bcs", 1.65, 1.08, -40, "slow transistors, fast passives, cold"),
    Crossing("ss_hot_bcs", "ss", "bcs", 1.65, 1.08, 105, "slow transistors, fast passives, hot"),
    Crossing("ff_cold_wcs", "ff", "wcs", 1.95, 1.32, -40, "fast transistors, slow passives"),
]

# figures shown for each bench, with their print format
FIGURES = {
    "sparam": [("gain_1800_db", "S21 at 1.8 GHz (dB)", ".2f"), ("gain_2050_db", "S21 at 2.05 GHz (dB)", ".2f"),
               ("gain_2300_db", "S21 at 2.3 GHz (dB)", ".2f"), ("k_min", "K, least", ".3f"),
               ("delta_max", "|Delta|, greatest", ".4f")],
    "function": [("gain_db", "gain, 1.95 GHz at -20 dBm (dB)", ".2f"), ("iq_ma", "quiescent current (mA)", ".1f"),
                 ("vcas_shift_mv", "VCAS shift at VDDD up (mV)", ".2f"),
                 ("vbmain_shift_mv", "VB_MAIN shift at VDDD up (mV)", ".2f")],
    "detector": [("error_db", "error, 3 to 14 dBm (dB)", ".2f")],
    "testmode": [("fails", "states outside limits", ".0f")],
}

FIGURE_LINE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)")


class RunError(RuntimeError):
    """A run that failed or left a figure out."""


@dataclass
class Result:
    crossing: Crossing
    bench: str
    figures: dict = field(default_factory=dict)
    error: str = ""


# Limits and benches from the sign-off configuration

def load_config():
    with open(CONFIG, "rb") as stream:
        config = tomllib.load(stream)
    with open(ROOT / config["include"], "rb") as stream:
        limits = tomllib.load(stream)
    return config, limits


def limits_of(limits):
    """{figure: (min, max)} of the rows that hold at every corner.

    A row kept to tt alone (iq, function_typ) states a typical figure, so it
    is given no verdict at a crossing. Stretch rows gate nothing.
    """
    bounds = {}
    for row in limits.get("spec", []):
        if row.get("stretch") or row.get("corners") == ["tt"]:
            continue
        low, high = bounds.get(row["figure"], (None, None))
        if "min" in row:
            low = row["min"] if low is None else max(low, row["min"])
        if "max" in row:
            high = row["max"] if high is None else min(high, row["max"])
        bounds[row["figure"]] = (low, high)
    return bounds


def meets(value, bound):
    low, high = bound
    return (low is None or value >= low) and (high is None or value <= high)


def bound_text(bound):
    low, high = bound
    parts = ([f"min {low:g}"] if low is not None else []) + ([f"max {high:g}"] if high is not None else [])
    return ", ".join(parts)


# One run

def header(crossing, options):
    text = kit.corner_header(process=crossing.process, res=crossing.passives, cap=crossing.passives,
                             hbt=crossing.passives, temp=crossing.temp, vdd=crossing.vdd, vddd=crossing.vddd)
    return text + (f".option {options}\n" if options else "")


def deck_body(path):
    """Title and body of a sign-off deck, with $ROOT filled in and relative includes made absolute."""
    title, body = path.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))

    def absolute(match):
        name = match[2].strip("'\"")
        for base in (path.parent, ROOT):
            if not os.path.isabs(name) and (base / name).is_file():
                return f"{match[1]}{(base / name).resolve()}"
        return match[0]

    return title, re.sub(r"(?im)^(\.include\s+)(\S+)\s*$", absolute, body)


def environment(crossing, folder):
    return os.environ | {
        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": crossing.name, "SIGNOFF_PROCESS": crossing.process,
        "SIGNOFF_VDD": f"{crossing.vdd:g}", "SIGNOFF_TEMP": f"{crossing.temp:g}", "SIGNOFF_VDDD": f"{crossing.vddd:g}",
        "SPICE_USERINIT_DIR": str(folder),
    }


def shell(command, folder, env, log_name):
    """Run a bench's command or post script from the project root; returns its output."""
    log_path = folder / log_name
    with open(log_path, "w") as log:
        process = subprocess.Popen(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=env,
                                   stdout=subprocess.PIPE, stderr=log, text=True)
        output = process.stdout.read()
        code = process.wait()
        log.write(output)
    if code != 0:
        lines = log_path.read_text(errors="replace").strip().splitlines()
        raise RunError(f"'{command}' exited with {code}" + (f": {lines[-1]}" if lines else "") + f", see {log_path}")
    return output


def figures_in(text):
    found = {}
    for name, value in FIGURE_LINE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            found[name.lower()] = math.nan
    return found


def run_bench(crossing, bench, config):
    folder = FOLDER / crossing.name / bench["name"]
    shutil.rmtree(folder, ignore_errors=True)
    kit.spiceinit(folder)
    # signoff adds the project root to ngspice's source path; the decks may rely on it
    with open(folder / ".spiceinit", "a") as stream:
        stream.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    options = config.get("spice", {}).get("options", "")
    env = environment(crossing, folder)
    figures = {}

    if "deck" in bench:
        title, body = deck_body(ROOT / bench["deck"])
        try:
            log, _ = kit.run(f"{title}\n{header(crossing, options)}{body}", folder, bench["name"])
        except kit.SimulationError as error:
            raise RunError(str(error)) from None
        figures.update(figures_in(log))
        if "post" in bench:
            figures.update(figures_in(shell(bench["post"], folder, env, "post.log")))
    elif "command" in bench:
        (folder / "header.spice").write_text(header(crossing, options))
        schematic = config["library"]["schematic"]
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        (folder / "netlist.spice").write_text("".join(
            f".include {ROOT / schematic.format(cell=cell)}\n" for cell in cells))
        env |= {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "netlist.spice")}
        figures.update(figures_in(shell(bench["command"], folder, env, "command.log")))
    else:
        raise RunError(f"bench {bench['name']} has neither a deck nor a command")

    for name, _, _ in FIGURES[bench["name"]]:
        if name not in figures:
            raise RunError(f"printed no {name}, see {folder}")
        if not math.isfinite(figures[name]):
            raise RunError(f"{name} is not a number, see {folder}")
    return figures


def job(crossing, bench, config):
    result = Result(crossing, bench["name"])
    try:
        result.figures = kit.timed(f"crossings: {bench['name']} at {crossing.name}", run_bench, crossing, bench, config)
    except (RunError, kit.SimulationError, OSError) as error:
        result.error = str(error)
    except Exception as error:
        result.error = f"{type(error).__name__}: {error}"
    return result


# Report

def cell(result, name, form, bound):
    if result.error:
        return "failed"
    value = result.figures[name]
    text = f"{value:{form}}"
    return text if bound is None or meets(value, bound) else text + " miss"


def table(results, bounds):
    """Rows of (bench, figure, limit, value at each crossing)."""
    rows = []
    for bench, figures in FIGURES.items():
        for name, label, form in figures:
            bound = bounds.get(f"{bench}.{name}")
            rows.append([bench, label, bound_text(bound) if bound else ""]
                        + [cell(results[(crossing.name, bench)], name, form, bound) for crossing in CROSSINGS])
    return rows


def misses(results, bounds):
    found = []
    for crossing in CROSSINGS:
        for bench, figures in FIGURES.items():
            result = results[(crossing.name, bench)]
            if result.error:
                continue
            for name, label, form in figures:
                bound = bounds.get(f"{bench}.{name}")
                if bound and not meets(result.figures[name], bound):
                    found.append(f"{crossing.name}: {bench} {name} = {result.figures[name]:{form}} ({bound_text(bound)})")
    return found


def print_table(heading, rows):
    widths = [max(len(str(row[index])) for row in [heading] + rows) for index in range(len(heading))]
    for row in [heading] + rows:
        print("  ".join(f"{str(text):{'<' if index < 3 else '>'}{widths[index]}}" for index, text in enumerate(row)))


def markdown(heading, rows):
    lines = ["| " + " | ".join(heading) + " |", "|" + "|".join("---" for _ in heading) + "|"]
    lines += ["| " + " | ".join(str(text).replace("|", "\\|") for text in row) + " |" for row in rows]
    return "\n".join(lines)


def tree_commit():
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        return "unknown commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuit", "benches", "kotix", "scripts",
                              "signoff", "rtl", "Makefile"], cwd=ROOT, capture_output=True, text=True)
    return commit.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def write_results(heading, rows, missed, failed, date, commit):
    definitions = markdown(["Crossing", "MOS", "Passives", "VDD (V)", "VDDD (V)", "Temperature (C)"],
                           [[c.name, c.process, c.passives, f"{c.vdd:g}", f"{c.vddd:g}", f"{c.temp:g}"]
                            for c in CROSSINGS])
    text = [
        "# Crossings",
        "",
        f"Generated by `make crossings` (scripts/crossings.py) on {date}, tree at commit {commit}. "
        "Schematic, one mismatch-free run of each bench. A value marked miss is outside the specification's "
        "limit, and a run marked failed gave no figure.",
        "",
        definitions,
        "",
        markdown(heading, rows),
        "",
    ]
    if missed:
        text += ["Limits missed:", ""] + [f"- {line}" for line in missed] + [""]
    if failed:
        text += ["Failed runs:", ""] + [f"- {line}" for line in failed] + [""]
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text("\n".join(text))


def main():
    config, limits = load_config()
    bounds = limits_of(limits)
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    for name in FIGURES:
        if name not in benches:
            print(f"crossings: signoff/kotix.toml has no bench {name}", file=sys.stderr)
            return 1
    if not (ROOT / "build/cosim/kotix_seq_cosim.so").is_file():
        print("crossings: build/cosim/kotix_seq_cosim.so is missing; run make cosim", file=sys.stderr)
        return 1

    start = time.monotonic()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = tree_commit()
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(job, crossing, benches[name], config) for crossing in CROSSINGS for name in FIGURES]
        results = {(result.crossing.name, result.bench): result for result in (item.result() for item in jobs)}

    heading = ["bench", "figure", "limit"] + [crossing.name for crossing in CROSSINGS]
    rows = table(results, bounds)
    missed = misses(results, bounds)
    failed = [f"{key[0]}: {key[1]}: {result.error}" for key, result in results.items() if result.error]

    print()
    print("Crossings, schematic, one mismatch-free run each")
    for crossing in CROSSINGS:
        print(f"  {crossing.name:12} {crossing.process} MOS, {crossing.passives} passives, VDD {crossing.vdd:g} V, "
              f"VDDD {crossing.vddd:g} V, {crossing.temp:g} C ({crossing.about})")
    print()
    print_table(heading, rows)
    print()
    for line in missed:
        print(f"missed: {line}")
    for line in failed:
        print(f"failed: {line}", file=sys.stderr)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU {children.ru_utime + children.ru_stime:.0f} s in {len(results)} runs, "
          f"wall {time.monotonic() - start:.0f} s, {WORKERS} at once")

    write_results(heading, rows, missed, failed, date, commit)
    print(f"wrote {RESULTS.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
