"""Datasheet plots and electrical characteristics from one signoff run of signoff/kotix.toml."""

import argparse
import csv
import datetime
import io
import itertools
import json
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kotix import kit, measure  # noqa: E402
import detector as detector_bench  # noqa: E402
import ramp_post  # noqa: E402
import sparam_post  # noqa: E402

CONFIG = ROOT / "signoff" / "kotix.toml"
DEFAULT_RUN = ROOT / "build" / "signoff" / "kotix"
DOC = ROOT / "doc"
OUTPUTS = ("datasheet_gain.png", "datasheet_power.png", "datasheet_model.png", "datasheet_detector.png",
           "datasheet_characteristics.rst")

PLOT_SPAN_HZ = (1e9, 3e9)
CARRIER_HZ = 1.95e9
S_NAMES = ["s11", "s12", "s21", "s22"]
MODEL_COLUMNS = ["pin_dbm", "pout_dbm", "phase_deg", "model_pout_dbm", "model_phase_deg"]
EXTRACTED_MARK = "* kotix_core, extracted by the project"

# values.csv rounds to a few digits, so a figure recomputed here may differ in the last one
AGREEMENT = 0.002

SOURCES = {"model": "model", "detector": "schematic", "logic": "RTL", "flow": "routed netlist"}
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
FIGURE_SIZE = (6.0, 3.6)
DPI = 100
MAX_PNG_BYTES = 100_000


class DatasheetError(RuntimeError):
    """A run folder, file or figure that the datasheet cannot be made from."""


# Configuration

def load_config():
    try:
        with open(CONFIG, "rb") as stream:
            config = tomllib.load(stream)
        included = ROOT / config["include"]
        with open(included, "rb") as stream:
            limits = tomllib.load(stream)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {CONFIG} and its include: {error}") from None
    corners = [entry["name"] for entry in limits.get("corner", [])]
    if "tt" not in corners:
        raise DatasheetError(f"{included} names no tt corner")
    rows = [dict(row, project=False) for row in limits.get("spec", [])]
    rows += [dict(row, project=True) for row in config.get("spec", [])]
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            raise DatasheetError(f"row {row['name']}: no bench {bench} in {CONFIG}")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"row {row['name']} has neither min nor max")
    return {"corners": corners, "corner": {entry["name"]: entry for entry in limits["corner"]}, "rows": rows,
            "benches": benches}


# Run and provenance

def read_report(run):
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError:
        raise DatasheetError(f"{path} is missing: the signoff run is not complete") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON ({error})") from None
    return report


def run_span(run):
    """Start and end of the run, from its marker file and its report."""
    marker, report = run / ".signoff", run / "report.json"
    if not marker.is_file():
        raise DatasheetError(f"{marker} is missing, so the run's start is unknown")
    start, end = (datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc) for path in (marker, report))
    return f"{start:%Y-%m-%d %H:%M} to {end:%H:%M} UTC"


def netlist_of(folder):
    """Whether a bench folder simulated the extracted core or the schematic alone."""
    cells = folder / "cells.spice"
    try:
        lines = cells.read_text().splitlines()
    except OSError:
        raise DatasheetError(f"{cells} is missing") from None
    if EXTRACTED_MARK in lines:
        return "extracted core"
    if any(re.match(r"(?i)^\.subckt\s+kotix_core\b", line) for line in lines):
        return "schematic core"
    return "schematic"


def expect_extracted(folder):
    if netlist_of(folder) != "extracted core":
        raise DatasheetError(f"{folder} did not simulate the extracted core ({folder / 'cells.spice'})")


def bench_folder(run, bench, name):
    folder = run / "spec" / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    return folder


# values.csv

def read_values(run):
    path = run / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
            entries = list(reader)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    values = {}
    for number, entry in enumerate(entries, 2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: value {entry['value']!r} of {entry['row']} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value of {entry['row']} is not finite")
        where = values.setdefault(entry["row"], {})
        if entry["where"] in where:
            raise DatasheetError(f"{path}:{number}: {entry['row']} at {entry['where']} appears twice")
        where[entry["where"]] = (value, entry["value"], entry["unit"])
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def value_at(values, row, where):
    try:
        return values[row][where][0]
    except KeyError:
        raise DatasheetError(f"values.csv has no {row} at {where}") from None


def agree(what, computed, recorded):
    if abs(computed - recorded) > AGREEMENT * max(1.0, abs(recorded)):
        raise DatasheetError(f"{what}: {computed:.4f} here against {recorded} in values.csv")


# Gain

def gain_curves(run, corners, values):
    curves = {}
    for corner in corners:
        folder = bench_folder(run, "sparam", corner)
        expect_extracted(folder)
        try:
            frequency, s = sparam_post.complex_columns(folder / "sparam.txt", S_NAMES)
        except measure.MeasureError as error:
            raise DatasheetError(str(error)) from None
        if frequency.min() > PLOT_SPAN_HZ[0] or frequency.max() < PLOT_SPAN_HZ[1]:
            raise DatasheetError(f"{folder / 'sparam.txt'} does not span 1 to 3 GHz")
        gain = 20 * np.log10(np.abs(s["s21"]))
        for name, point in sparam_post.BAND.items():
            row = name.replace("_db", "")
            agree(f"{row} at {corner}", float(np.interp(point, frequency, gain)), value_at(values, row, corner))
        inside = (frequency >= PLOT_SPAN_HZ[0]) & (frequency <= PLOT_SPAN_HZ[1])
        curves[corner] = (frequency[inside], gain[inside])
    return curves


def plot_gain(curves, floor_db, footer):
    figure, axes = new_figure()
    band = sparam_post.BAND.values()
    axes.axvspan(min(band) / 1e9, max(band) / 1e9, color="0.9", label="band")
    axes.axhline(floor_db, color="0.3", linestyle="--", linewidth=1, label=f"{floor_db:g} dB floor")
    for corner, (frequency, gain) in curves.items():
        axes.plot(frequency / 1e9, gain, color=colour(corner), marker=".", markersize=3, linewidth=1.2, label=corner)
    axes.set_xlim(*(hz / 1e9 for hz in PLOT_SPAN_HZ))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Small-signal gain, extracted core", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    return render(figure, footer, "datasheet_gain.png")


# Power sweep

def ramp_curves(folder, values, corner):
    """The up-ramp's output power, gain and PAE against available input, as benches/ramp_post.py reads them."""
    expect_extracted(folder)
    try:
        plan = measure.read_printed(folder / "timing.txt", ramp_post.TIMING)
        vectors = measure.read_raw(folder / "ramp.raw")
        missing = [name for name in ("time", "rf_src", "rfout", "vdd_src", "i(vvdd)", "vddd_src", "i(vvddd)")
                   if name not in vectors]
        if missing:
            raise DatasheetError(f"{folder / 'ramp.raw'} lacks {', '.join(missing)}")
        if abs(plan["fc"] - CARRIER_HZ) > 1:
            raise DatasheetError(f"{folder} ran at {plan['fc']:g} Hz, not at {CARRIER_HZ:g}")
        time = vectors["time"]
        ramp = measure.RampWindows(time, vectors["rf_src"], vectors["rfout"], plan["fc"], plan["t_low"],
                                   ramp_post.WINDOW_CYCLES, ramp_post.SETTLED, ramp_post.LOAD)
        supply = -(measure.window_means(time, vectors["vdd_src"] * vectors["i(vvdd)"], ramp.period)
                   + measure.window_means(time, vectors["vddd_src"] * vectors["i(vvddd)"], ramp.period))
        del vectors, time

        count = min(len(ramp.centres), len(supply))
        up = ramp.between(plan["t_low"], plan["t_low"] + plan["t_up"])[:count]
        pin, pout, supply = ramp.pin[:count][up], ramp.pout[:count][up], supply[:count][up]
        p1db_out, p1db_in, _ = measure.p1db(pin, pout, reference_gain_db=ramp.reference_db)
        pae = np.array([measure.pae_percent(1e-3 * 10 ** (out / 10), 1e-3 * 10 ** (into / 10), power)
                        for out, into, power in zip(pout, pin, supply)])
        pae_p1db = measure.pae_percent(1e-3 * 10 ** (p1db_out / 10), 1e-3 * 10 ** (p1db_in / 10),
                                       float(np.interp(p1db_in, pin, supply)))
    except measure.MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None

    agree(f"p1db at {corner}", p1db_out, value_at(values, "p1db", corner))
    agree(f"pae at {corner}", pae_p1db, value_at(values, "pae", corner))
    return {"pin": pin, "pout": pout, "gain": pout - pin, "pae": pae, "p1db_in": p1db_in, "p1db_out": p1db_out,
            "pae_p1db": pae_p1db}


def plot_power(curves, footer):
    figure, (left, right) = new_figure(panels=2)
    for corner, curve in curves.items():
        shade = colour(corner)
        left.plot(curve["pin"], curve["pout"], color=shade, linewidth=1.2, label=corner)
        left.plot(curve["pin"], curve["gain"], color=shade, linewidth=1.0, linestyle="--")
        left.plot(curve["p1db_in"], curve["p1db_out"], "o", color=shade, markersize=4)
        left.plot(curve["p1db_in"], curve["p1db_out"] - curve["p1db_in"], "o", color=shade, markersize=4,
                  markerfacecolor="white")
        right.plot(curve["pin"], curve["pae"], color=shade, linewidth=1.2,
                   label=f"{corner}: P1dB {curve['p1db_out']:.1f} dBm")
        right.plot(curve["p1db_in"], curve["pae_p1db"], "o", color=shade, markersize=4)
    left.set_xlabel("available input power (dBm)")
    left.set_ylabel("output power (dBm), gain (dB)")
    left.set_title("Output power (solid), gain (dashed)", fontsize=9)
    right.set_xlabel("available input power (dBm)")
    right.set_ylabel("PAE (%)")
    right.set_title("PAE; dots at P1dB", fontsize=9)
    right.set_ylim(bottom=0)
    for axes in (left, right):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    right.legend(fontsize=6.5, loc="upper left")
    figure.suptitle("Up-ramp at 1.95 GHz, extracted core", fontsize=10)
    return render(figure, footer, "datasheet_power.png")


# Model

def model_curves(run, corners, values):
    curves = {}
    for corner in corners:
        folder = bench_folder(run, "model", corner)
        expect_extracted(folder)
        try:
            printed = measure.read_printed(folder / "command.log", ["p1db_error_db", "fit_top_dbm"])
        except measure.MeasureError as error:
            raise DatasheetError(str(error)) from None
        agree(f"model_p1db at {corner}", printed["p1db_error_db"], value_at(values, "model_p1db", corner))
        path = folder / "model_curves.csv"
        try:
            with open(path, newline="") as stream:
                reader = csv.reader(stream)
                header = next(reader, None)
                body = [[float(word) for word in line] for line in reader]
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error}") from None
        except ValueError:
            raise DatasheetError(f"{path} holds a line that is not numbers") from None
        if header != MODEL_COLUMNS:
            raise DatasheetError(f"{path}: columns {header}, expected {MODEL_COLUMNS}")
        table = np.array(body)
        if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(MODEL_COLUMNS) or not np.all(np.isfinite(table)):
            raise DatasheetError(f"{path} is short or garbled")
        if np.any(np.diff(table[:, 0]) <= 0):
            raise DatasheetError(f"{path}: input power does not rise")
        columns = dict(zip(MODEL_COLUMNS, table.T))
        if not table[0, 0] < printed["fit_top_dbm"] <= table[-1, 0] + 1e-3:
            raise DatasheetError(f"{folder}: the fit's top, {printed['fit_top_dbm']} dBm, is outside the ramp")
        curves[corner] = columns | {"fit_top": printed["fit_top_dbm"]}
    return curves


def plot_model(curves, footer):
    figure, (left, right) = new_figure(panels=2)
    for corner, curve in curves.items():
        shade = colour(corner)
        pin = curve["pin_dbm"]
        left.plot(pin, curve["pout_dbm"] - pin, color=shade, linewidth=1.2, label=corner)
        left.plot(pin, curve["model_pout_dbm"] - pin, color=shade, linewidth=1.0, linestyle="--")
        right.plot(pin, curve["phase_deg"], color=shade, linewidth=1.2, label=corner)
        right.plot(pin, curve["model_phase_deg"], color=shade, linewidth=1.0, linestyle="--")
        top = curve["fit_top"]
        left.plot(top, np.interp(top, pin, curve["model_pout_dbm"] - pin), "|", color=shade, markersize=9)
        right.plot(top, np.interp(top, pin, curve["model_phase_deg"]), "|", color=shade, markersize=9)
    left.set_ylabel("gain (dB)")
    left.set_title("AM-AM", fontsize=9)
    right.set_ylabel("phase change (deg)")
    right.set_title("AM-PM", fontsize=9)
    for axes in (left, right):
        axes.set_xlabel("available input power (dBm)")
        axes.grid(True, linewidth=0.4, alpha=0.5)
    left.legend(fontsize=7, loc="lower left")
    right.text(0.02, 0.97, "bar: top of the fit, past which\nthe model is a hard limiter", transform=right.transAxes,
               fontsize=6.5, va="top")
    figure.suptitle("Transistors (solid) against the fitted model (dashed), 1.95 GHz", fontsize=10)
    return render(figure, footer, "datasheet_model.png")


# Detector

def detector_errors(run, corners, samples, values):
    """{corner: [errors over SWEEP_DBM, one list a sample]}, every sample folder of the run read."""
    root = run / "spec" / "detector"
    if not root.is_dir():
        raise DatasheetError(f"{root} is missing")
    found = {}
    for folder in sorted(root.iterdir()):
        match = re.fullmatch(r"(.+)_sample_(\d+)", folder.name)
        if not match or match[1] not in corners:
            raise DatasheetError(f"{folder} is not a sample folder of a known corner")
        found.setdefault(match[1], {})[int(match[2])] = folder
    names = [f"err_{power}dbm" for power in detector_bench.SWEEP_DBM]
    errors = {}
    for corner in corners:
        if sorted(found.get(corner, {})) != list(range(1, samples + 1)):
            raise DatasheetError(f"{root}: samples {sorted(found.get(corner, {}))} at {corner}, expected 1 to {samples}")
        errors[corner] = []
        for sample, folder in sorted(found[corner].items()):
            if netlist_of(folder) != "schematic":
                raise DatasheetError(f"{folder} holds more than the schematic bias and detector")
            try:
                printed = measure.read_printed(folder / "command.log", names + ["error_db"])
            except measure.MeasureError as error:
                raise DatasheetError(str(error)) from None
            curve = [printed[name] for name in names]
            agree(f"error_db of {folder.name}", max(abs(value) for value in curve), printed["error_db"])
            agree(f"detector_error at {corner} sample {sample}", printed["error_db"],
                  value_at(values, "detector_error", f"{corner} sample {sample}"))
            errors[corner].append(curve)
    return errors


def plot_detector(errors, limit_db, samples, footer):
    # one panel a corner, since ss_cold and ff_cold lie on top of each other
    figure, panels = new_figure(panels=len(errors), sharey=True)
    power = np.array(detector_bench.SWEEP_DBM, dtype=float)
    for axes, (corner, curves) in zip(np.atleast_1d(panels), errors.items()):
        for curve in curves:
            axes.plot(power, curve, color=colour(corner), linewidth=0.8, marker=".", markersize=2.5)
        for level in (-limit_db, limit_db):
            axes.axhline(level, color="0.3", linestyle="--", linewidth=1)
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("output power (dBm)")
        axes.set_ylim(-1.25 * limit_db, 1.25 * limit_db)
        axes.grid(True, linewidth=0.4, alpha=0.5)
    first = np.atleast_1d(panels)[0]
    first.set_ylabel("detector error (dB)")
    first.text(power[0], limit_db, f"limits ±{limit_db:g} dB", va="bottom", fontsize=6.5, color="0.3")
    figure.suptitle(f"Detector error (schematic), one trim at {detector_bench.TRIM_DBM:g} dBm and 27 C, "
                    f"{samples} mismatch samples a corner", fontsize=9)
    return render(figure, footer, "datasheet_detector.png")


# Characteristics table

def folder_of(where):
    """The run folder of a values.csv place: "tt fc=1.8g" ran in tt_fc_1.8g."""
    return re.sub(r"[ =]", "_", where)


def places(row, config):
    """The (where, corner) pairs at which values.csv must hold the row."""
    bench = config["benches"][row["figure"].split(".")[0]]
    corners = ["tt"] if "no_corners" in bench else row.get("corners", config["corners"])
    at = row.get("at", {})
    # a list in at is swept, and the row holds at every combination
    choices = [[(name, value) for value in (values if isinstance(values, list) else [values])] for name, values in at.items()]
    suffixes = [" ".join(f"{name}={value}" for name, value in combination) for combination in itertools.product(*choices)]
    found = []
    for corner in corners:
        if "samples" in row:
            found += [(f"{corner} sample {sample}", corner) for sample in range(1, row["samples"] + 1)]
        else:
            found += [(f"{corner} {suffix}".strip(), corner) for suffix in suffixes]
    return found


def row_values(row, config, values):
    """[(where, corner, value, text)] of one row, at every place it must hold."""
    name = row["name"]
    if name not in values:
        raise DatasheetError(f"values.csv has no row {name}")
    entries = values[name]
    unit = row.get("unit", "")
    expected = places(row, config)
    extra = sorted(set(entries) - {where for where, _ in expected})
    if extra:
        raise DatasheetError(f"values.csv holds {name} at {', '.join(extra)}, which {CONFIG.name} does not ask for")
    found = []
    for where, corner in expected:
        if where not in entries:
            raise DatasheetError(f"values.csv has no {name} at {where}")
        value, text, printed_unit = entries[where]
        if printed_unit != unit:
            raise DatasheetError(f"values.csv gives {name} at {where} in {printed_unit!r}, the limits in {unit!r}")
        found.append((where, corner, value, text))
    return found


def number_text(text):
    return str(int(float(text))) if re.fullmatch(r"-?\d+\.0+", text) else text


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def condition_text(row, config):
    bench = config["benches"][row["figure"].split(".")[0]]
    if "no_corners" in bench:
        return "no transistor corner"
    corners = row.get("corners", config["corners"])
    at = dict(row.get("at", {}))
    unworded = set(at) - {"fc", "vdd", "vddd"}
    unworded |= {name for name in ("vdd", "vddd") if isinstance(at.get(name), list)}
    if unworded or ("vdd" in at and len(corners) != 1):
        raise DatasheetError(f"row {row['name']}: no wording for at {', '.join(sorted(unworded or {'vdd'}))}")
    if corners == config["corners"]:
        text = "all corners"
    elif len(corners) == 1:
        entry = config["corner"][corners[0]]
        text = f"{corners[0]} ({at.get('vdd', entry['vdd']):g} V, {entry['temp']:g} C)"
    else:
        text = ", ".join(corners[:-1]) + " and " + corners[-1]
    if "vddd" in at:
        text += f", VDDD {at['vddd']:g} V"
    if "samples" in row:
        text += f", {row['samples']} mismatch samples each (typ: median at tt)"
    if "fc" in at:
        frequencies = at["fc"] if isinstance(at["fc"], list) else [at["fc"]]
        if not all(re.fullmatch(r"[0-9.]+g", str(value)) for value in frequencies):
            raise DatasheetError(f"row {row['name']}: no wording for at fc = {at['fc']}")
        numbers = [f"{float(value[:-1]):g}" for value in frequencies]
        spoken = numbers[0] if len(numbers) == 1 else ", ".join(numbers[:-1]) + " and " + numbers[-1]
        text = f"{spoken} GHz, {text}"
    return text


def source_text(row, found, run):
    """What the row was simulated on, checked against the cells each of its runs was given."""
    bench = row["figure"].split(".")[0]
    if bench in ("logic", "flow"):
        return SOURCES[bench]
    for where, _, _, _ in found:
        netlist = netlist_of(bench_folder(run, bench, folder_of(where)))
        wanted = "schematic" if bench == "detector" else "extracted core"
        if netlist != wanted:
            raise DatasheetError(f"{bench} at {where} ran on the {netlist}, not on the {wanted}")
    return SOURCES.get(bench, "extracted core")


def missed(row, found):
    corners = []
    for _, corner, value, _ in found:
        if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
            if corner not in corners:
                corners.append(corner)
    return corners


def status_text(row, corners):
    status = "not met at " + ", ".join(corners) if corners else "met"
    return f"stretch, {status}" if row.get("stretch") else status


def check_verdicts(config, report, judged):
    """signoff's own pass or not for each binding row, against ours."""
    items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    for row in config["rows"]:
        if row.get("stretch"):
            continue
        item = items.get(row["name"])
        if item is None:
            raise DatasheetError(f"report.json judges no row {row['name']}")
        if (item["status"] == "pass") != (not judged[row["name"]]):
            raise DatasheetError(f"row {row['name']}: report.json says {item['status']} ({item.get('text', '')}), "
                                 f"the limits here give {'not met' if judged[row['name']] else 'met'}")


def characteristics(config, values, report, run, heading):
    header = ["Parameter", "Condition", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Status"]
    table = [header]
    judged = {}
    for row in config["rows"]:
        found = row_values(row, config, values)
        numbers = [value for _, _, value, _ in found]
        least = next(text for _, _, value, text in found if value == min(numbers))
        most = next(text for _, _, value, text in found if value == max(numbers))
        typical = [(value, text) for _, corner, value, text in found if corner == "tt"]
        if len(typical) > 1:
            typical = f"{np.median([value for value, _ in typical]):.4g}"
        elif typical:
            typical = number_text(typical[0][1])
        else:
            typical = ""
        spread = len(found) > 1
        judged[row["name"]] = missed(row, found)
        about = row.get("about", row["name"])
        parameter = about[0].upper() + about[1:] + (" (project row)" if row["project"] else "")
        table.append([parameter, condition_text(row, config), number_text(least) if spread else "", typical,
                      number_text(most) if spread else "", limit_text(row), row.get("unit", ""),
                      source_text(row, found, run), status_text(row, judged[row["name"]])])
    check_verdicts(config, report, judged)

    lines = [f".. {heading}", "", ".. list-table::", "   :header-rows: 1", "   :widths: 34 18 7 7 7 9 5 8 9", ""]
    for cells in table:
        for index, cell in enumerate(cells):
            lines.append((("   * - " if index == 0 else "     - ") + rst_text(cell)).rstrip())
    return "\n".join(lines) + "\n"


def rst_text(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"_(?=\W|$)", r"\\_", text)
    # a lone "%" reads as a section rule to docutils
    return "\\" + text if re.fullmatch(r"[^\w\s\\]+", text) else text


# Plot helpers

def colour(corner):
    return COLOURS.get(corner, "tab:purple")


def new_figure(panels=1, sharey=False):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, panels, figsize=FIGURE_SIZE, dpi=DPI, sharey=sharey)
    for each in np.atleast_1d(axes):
        each.tick_params(labelsize=7)
        each.xaxis.label.set_size(8)
        each.yaxis.label.set_size(8)
    return figure, axes


def render(figure, footer, name):
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.01, footer, fontsize=5.5, color="0.35")
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    if buffer.tell() > MAX_PNG_BYTES:
        raise DatasheetError(f"{name} came out at {buffer.tell()} bytes")
    return buffer.getvalue()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=DEFAULT_RUN, help="signoff run folder of signoff/kotix.toml")
    parser.add_argument("--out", type=pathlib.Path, default=DOC, help="folder for the PNGs and the table")
    arguments = parser.parse_args()
    run = arguments.run.resolve()
    if not (run / "spec").is_dir():
        raise DatasheetError(f"{run} holds no spec folder")

    config = load_config()
    corners = config["corners"]
    rows = {row["name"]: row for row in config["rows"]}
    report = read_report(run)
    try:
        commit = kit.run_commit(report.get("inputs"))
    except kit.ProvenanceError as error:
        raise DatasheetError(str(error)) from None
    values = read_values(run)
    made = f"signoff run {run_span(run)}, {commit}"
    shown = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run

    # Everything is read and checked before anything is written, so that a
    # failure leaves the previous datasheet whole.
    table = characteristics(config, values, report, run, f"Generated by scripts/datasheet.py from {shown}, {made}; "
                            "do not edit by hand.")
    gains = gain_curves(run, corners, values)
    model = model_curves(run, corners, values)
    detector_row = rows["detector_error"]
    errors = detector_errors(run, detector_row.get("corners", corners), detector_row["samples"], values)
    power = {corner: ramp_curves(bench_folder(run, "ramp", corner), values, corner) for corner in corners}

    footer = f"scripts/datasheet.py; {made}; "
    files = {
        "datasheet_gain.png": plot_gain(gains, rows["gain_1800"]["min"], footer + "extracted core"),
        "datasheet_power.png": plot_power(power, footer + "extracted core"),
        "datasheet_model.png": plot_model(model, footer + "model fitted to the extracted core"),
        "datasheet_detector.png": plot_detector(errors, detector_row["max"], detector_row["samples"],
                                                footer + "schematic bias and detector with mismatch"),
        "datasheet_characteristics.rst": table.encode(),
    }
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, content in files.items():
        (arguments.out / name).write_bytes(content)
        print(arguments.out / name)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
