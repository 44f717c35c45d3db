"""Interstage map at typical: IMD3, gain and PAE of the whole circuit over L1 and C1, with the conjugate point."""

import concurrent.futures
import math
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import twotone  # noqa: E402
from twotone import kit, measure  # noqa: E402

FOLDER = os.path.join(twotone.ROOT, "build", "interstage")
CSV = os.path.join(twotone.ROOT, "results", "interstage.csv")
PNG = os.path.join(twotone.ROOT, "results", "interstage.png")

L1_NH = [6.2, 8.2, 10.2, 12.2, 14.2, 17.2, 20.2]
C1_PF = [0.4, 0.6, 1.0, 1.4, 1.9, 2.5]
FINE_POINTS = 29
WORKERS = 4

BIAS_NODES = {"vdd": "vdd", "vb_drv": "xkotix.vb_drv", "vb_main": "xkotix.vb_main",
              "vcas": "xkotix.vcas", "vcasd": "xkotix.vcasd"}


def c1_side(capacitance_pf):
    """Side of a square cap_cmim: 1.5 fF/um^2 of area and 0.04 fF/um of perimeter."""
    femtofarads = 1e3 * capacitance_pf
    side_um = (-0.16 + math.sqrt(0.16 ** 2 + 4 * 1.5 * femtofarads)) / (2 * 1.5)
    return 1e-6 * side_um


def design_point():
    """L1 in nH and C1 in pF as the circuit files give them."""
    with open(os.path.join(twotone.ROOT, "circuit", "kotix_passives.sp")) as stream:
        l1 = re.search(r"(?m)^\.param l1_l = ([0-9.]+)n\s*$", stream.read())
    with open(os.path.join(twotone.ROOT, "circuit", "kotix_core.sp")) as stream:
        side = re.search(r"(?m)^\.param c1_side = ([0-9.]+)u\s*$", stream.read())
    if not l1 or not side:
        raise twotone.SimulationError("L1 or C1 is not where the interstage map expects it")
    side_um = float(side[1])
    return float(l1[1]), 1e-3 * (1.5 * side_um ** 2 + 0.16 * side_um)


def parameters(l1_nh, c1_pf):
    return {"l1_l": 1e-9 * l1_nh, "c1_side": c1_side(c1_pf)}


def tag(l1_nh, c1_pf):
    return f"l{l1_nh:.1f}_c{c1_pf:.2f}".replace(".", "p")


# Bias of the whole circuit

def bias_point(header):
    nodes = " ".join(f"v({node})" for node in BIAS_NODES.values())
    deck = "* Kotix bias at rest\n" + twotone.bench(header) + f"""rrf rfin 0 50

.save {nodes}
.control
op
write bias.raw
.endc
.end
"""
    seconds = twotone.run_ngspice(FOLDER, "bias", deck)
    vectors = measure.read_raw(os.path.join(FOLDER, "bias.raw"))
    bias = {}
    for name, node in BIAS_NODES.items():
        if node not in vectors:
            raise twotone.SimulationError(f"bias: {node} is not in the operating point")
        bias[name] = float(vectors[node][0])
    return bias, seconds


# Impedances at the main gates

def block_supplies(header, bias):
    """Block decks: the kit models, the circuit's subcircuits and ideal sources at the bias of the whole circuit."""
    return f"""
.include {header}
.include {twotone.CIRCUIT}

vvdd vdd 0 {bias['vdd']:.6g}
vvb_drv vb_drv 0 {bias['vb_drv']:.6g}
vvb_main vb_main 0 {bias['vb_main']:.6g}
vvcas vcas 0 {bias['vcas']:.6g}
vvcasd vcasd 0 {bias['vcasd']:.6g}

* differential probe at the main gates, 1 V across them
vprobe_p mainp 0 dc {bias['vb_main']:.6g} ac 0.5 0
vprobe_n mainn 0 dc {bias['vb_main']:.6g} ac 0.5 180
{twotone.SPICE_OPTIONS}
"""


PROBE = f"""ac lin 1 {twotone.CENTRE:.6g} {twotone.CENTRE:.6g}
let impedance = 1/(-i(vprobe_p))
let z_re = real(impedance)
let z_im = imag(impedance)
"""


def gate_impedance(header, bias):
    """Differential impedance of the main stage's gates, loaded by the output transformer and 50 ohm."""
    # Only the transformer of this passives copy is used; its other windings end
    # on spare nodes, and the wire loads away from the main stage are shorted.
    deck = "* Kotix main-stage gate impedance\n" + block_supplies(header, bias) + f"""
xmain mainp mainn outp outn vcas cgs_p cgs_n 0 kotix_main
xpassives spare_rfin spare_inp spare_inn vb_drv spare_drvp spare_drvn tap_drv spare_mainp spare_mainn vb_main
+ outp outn tap_out rfout 0 0 0 kotix_passives
xwires 0 0 0 0 0 0 outp outn tap_drv tap_out vdd 0 rfout 0 kotix_wires
rload rfout 0 50

.control
{PROBE}wrdata gate.txt z_re z_im
.endc
.end
"""
    seconds = twotone.run_ngspice(FOLDER, "gate", deck)
    columns = measure.read_wrdata(os.path.join(FOLDER, "gate.txt"), ["re", "im"])
    return complex(columns["re"][0], columns["im"][0]), seconds


def source_impedances(header, bias, pairs):
    """Differential impedance looking back from the main gates into C1, L1, L2, the driver and the balun."""
    steps = []
    for l1_nh, c1_pf in pairs:
        values = parameters(l1_nh, c1_pf)
        steps.append(f"alterparam l1_l={values['l1_l']:.6g}\nalterparam c1_side={values['c1_side']:.6g}\n"
                     f"reset\n{PROBE}wrdata source.txt z_re z_im\n")
    deck = "* Kotix source impedance at the main gates\n" + block_supplies(header, bias) + f"""
xdriver drv_inp drv_inn drvp drvn vcasd 0 kotix_driver
xpassives rfin drv_inp drv_inn vb_drv drvp drvn tap_drv mainp mainn vb_main
+ spare_outp spare_outn tap_out spare_rfout 0 0 0 kotix_passives
xwires drv_inp drv_inn drvp drvn mainp mainn 0 0 tap_drv tap_out vdd rfin 0 0 kotix_wires
xc1_p mainp drvp cap_cmim w={{c1_side}} l={{c1_side}}
xc1_n mainn drvn cap_cmim w={{c1_side}} l={{c1_side}}
rsource rfin 0 50

.control
set appendwrite
{''.join(steps)}.endc
.end
"""
    target = os.path.join(FOLDER, "source.txt")
    if os.path.exists(target):
        os.remove(target)
    seconds = twotone.run_ngspice(FOLDER, "source", deck)
    columns = measure.read_wrdata(target, ["re", "im"])
    if columns["re"].size != len(pairs):
        raise twotone.SimulationError(f"source: {columns['re'].size} impedances for {len(pairs)} pairs")
    return columns["re"] + 1j * columns["im"], seconds


def conjugate_distance(source, gate):
    """Power-wave reflection between source and gate: 0 at the conjugate match, towards 1 far from it."""
    return np.abs(source - np.conj(gate)) / np.abs(source + gate)


# Two-tone point of one pair

def run_pair(header, l1_nh, c1_pf):
    name = tag(l1_nh, c1_pf)
    values = parameters(l1_nh, c1_pf)
    gain, seconds = twotone.small_signal_gain(FOLDER, "gain_" + name, header, values)
    figures, more = twotone.two_tone_at_target(FOLDER, "tone_" + name, header, gain, values)
    figures["gain_db"] = gain
    return figures, seconds + more


# Outputs

def write_csv(rows):
    os.makedirs(os.path.dirname(CSV), exist_ok=True)
    columns = ["l1_nh", "c1_pf", "gain_db", "imd3_dbc", "pae_pct", "pin_dbm_per_tone", "pout_dbm_per_tone",
               "conjugate_distance"]
    with open(CSV, "w") as stream:
        stream.write("# generated by `make interstage` from scripts/interstage.py at tt (schematic, 1.8 V, 27 C); "
                     "two tones at 1.9 and 2.0 GHz, conjugate_distance = |Zs - conj(Zg)| / |Zs + Zg| at the main gates, 1.95 GHz\n")
        stream.write(",".join(columns) + "\n")
        for row in rows:
            stream.write(",".join("" if row.get(key) is None else f"{row[key]:.4g}" for key in columns) + "\n")


def write_map(rows, fine_l1, fine_c1, fine_distance, conjugate, gate):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    imd3 = np.full((len(C1_PF), len(L1_NH)), np.nan)
    for row in rows:
        if row.get("imd3_dbc") is not None:
            imd3[C1_PF.index(row["c1_pf"]), L1_NH.index(row["l1_nh"])] = row["imd3_dbc"]

    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=90)
    filled = axes.contourf(L1_NH, C1_PF, imd3, levels=14, cmap="viridis")
    figure.colorbar(filled, ax=axes, label="IMD3 (dBc), 6 dBm per tone aimed")
    absent = []
    for level, style in ((-25, "--"), (-30, "-")):
        if not np.nanmin(imd3) <= level <= np.nanmax(imd3):
            absent.append(f"{level} dBc")
            continue
        lines = axes.contour(L1_NH, C1_PF, imd3, levels=[level], colors="white", linestyles=style, linewidths=1.6)
        axes.clabel(lines, fmt=f"{level} dBc", fontsize=8)
    near = round(conjugate[2] + 0.1, 2)
    axes.contour(fine_l1, fine_c1, fine_distance.T, levels=[near], colors="red", linestyles=":", linewidths=1)
    grid_l1, grid_c1 = np.meshgrid(L1_NH, C1_PF)
    axes.plot(grid_l1, grid_c1, "k.", markersize=3)
    axes.plot(conjugate[0], conjugate[1], "r*", markersize=13, clip_on=False, label=rf"conjugate point ($|\Gamma|$ = {conjugate[2]:.2f})")
    axes.plot(*design_point(), "ws", markeredgecolor="k", markersize=8, label="current design")
    axes.set_xlabel("L1 (nH)")
    axes.set_ylabel("C1 (pF)")
    title = "IMD3 over L1 and C1, schematic at tt"
    outputs = [row["pout_dbm_per_tone"] for row in rows if row.get("pout_dbm_per_tone") is not None]
    if outputs and max(abs(value - twotone.TARGET_DBM) for value in outputs) > twotone.TOLERANCE_DB:
        title += f"\noutput reached {min(outputs):.1f} to {max(outputs):.1f} dBm per tone, not 6 dBm"
    axes.set_title(title, fontsize=9)
    if absent:
        axes.text(0.02, 0.96, "no contour at " + " or ".join(absent) + " within the map", transform=axes.transAxes,
                  fontsize=7, color="white", va="top")
    axes.legend(loc="lower left", fontsize=7, framealpha=0.8)
    figure.text(0.01, 0.01, "Generated by `make interstage` (scripts/interstage.py). Dotted red: "
                rf"$|\Gamma|$ = {near} from the conjugate of Zg = {gate.real:.1f}{gate.imag:+.1f}j ohm.", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(PNG, dpi=90)
    plt.close(figure)


def main():
    header = twotone.prepare(FOLDER)
    seconds = 0.0

    bias, spent = kit.timed("interstage: bias at tt", bias_point, header)
    seconds += spent
    gate, spent = kit.timed("interstage: gate impedance at tt", gate_impedance, header, bias)
    seconds += spent

    pairs = [(l1, c1) for l1 in L1_NH for c1 in C1_PF]
    fine_l1 = np.linspace(min(L1_NH), max(L1_NH), FINE_POINTS)
    fine_c1 = np.linspace(min(C1_PF), max(C1_PF), FINE_POINTS)
    fine_pairs = [(l1, c1) for l1 in fine_l1 for c1 in fine_c1]
    impedances, spent = kit.timed("interstage: source impedances at tt", source_impedances, header, bias,
                                  pairs + fine_pairs)
    seconds += spent
    distances = conjugate_distance(impedances, gate)
    fine_distance = distances[len(pairs):].reshape(FINE_POINTS, FINE_POINTS)
    best = np.unravel_index(np.argmin(fine_distance), fine_distance.shape)
    conjugate = (fine_l1[best[0]], fine_c1[best[1]], fine_distance[best])

    rows, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {pool.submit(kit.timed, f"interstage: L1 {l1:.1f} nH, C1 {c1:.2f} pF at tt", run_pair,
                            header, l1, c1): (l1, c1) for l1, c1 in pairs}
        results = {}
        for job in concurrent.futures.as_completed(jobs):
            pair = jobs[job]
            try:
                results[pair], spent = job.result()
                seconds += spent
            except (twotone.SimulationError, measure.MeasureError) as error:
                failures.append(f"L1 {pair[0]} nH, C1 {pair[1]} pF: {error}")
    for index, (l1, c1) in enumerate(pairs):
        row = {"l1_nh": l1, "c1_pf": c1, "conjugate_distance": float(distances[index]), "zs": impedances[index]}
        row.update(results.get((l1, c1), {}))
        rows.append(row)

    write_csv(rows)
    write_map(rows, fine_l1, fine_c1, fine_distance, conjugate, gate)

    # report
    print("interstage map, schematic at tt (1.8 V, 27 C), two tones at 1.9 and 2.0 GHz, 6 dBm per tone aimed")
    print("bias at rest: " + ", ".join(f"{name} {value:.4f} V" for name, value in bias.items()))
    print(f"main gate impedance at 1.95 GHz: {gate.real:.2f} {gate.imag:+.2f}j ohm (differential)")
    print(f"{'L1 nH':>6} {'C1 pF':>6} {'gain dB':>8} {'IMD3 dBc':>9} {'PAE %':>6} {'Pin dBm':>8} {'Pout dBm':>9} "
          f"{'runs':>4} {'drift dB':>8} {'Zs ohm':>14} {'|G|':>5}")
    for row in rows:
        if "imd3_dbc" not in row:
            print(f"{row['l1_nh']:6.1f} {row['c1_pf']:6.2f}   failed")
            continue
        print(f"{row['l1_nh']:6.1f} {row['c1_pf']:6.2f} {row['gain_db']:8.2f} {row['imd3_dbc']:9.2f} "
              f"{row['pae_pct']:6.2f} {row['pin_dbm_per_tone']:8.2f} {row['pout_dbm_per_tone']:9.2f} "
              f"{row['runs']:4d} {row['imd3_drift_db']:8.2f} {row['zs'].real:6.1f}{row['zs'].imag:+7.1f}j "
              f"{row['conjugate_distance']:5.2f}")

    grid_best = min(rows, key=lambda row: row["conjugate_distance"])
    edge = best[1] == FINE_POINTS - 1 or best[0] in (0, FINE_POINTS - 1) or best[1] == 0
    print(f"conjugate point: L1 {conjugate[0]:.1f} nH, C1 {conjugate[1]:.2f} pF, |G| {conjugate[2]:.3f}"
          + (" (on the edge of the map, so the closest approach lies outside it)" if edge else ""))
    print(f"nearest grid pair: L1 {grid_best['l1_nh']:.1f} nH, C1 {grid_best['c1_pf']:.2f} pF, "
          f"|G| {grid_best['conjugate_distance']:.3f}")
    missed = [row for row in rows if "pout_dbm_per_tone" in row
              and abs(row["pout_dbm_per_tone"] - twotone.TARGET_DBM) > twotone.TOLERANCE_DB]
    if missed:
        print(f"{len(missed)} of {len(rows)} pairs miss 6 dBm per tone by more than 0.5 dB after the correction run")
    for limit in (-25, -30):
        keep = [row for row in rows if row.get("imd3_dbc") is not None and row["imd3_dbc"] <= limit]
        listed = ", ".join(f"({row['l1_nh']:.1f} nH, {row['c1_pf']:.2f} pF)" for row in keep) or "none"
        print(f"IMD3 <= {limit} dBc: {listed}")
    worst = max((row.get("imd3_drift_db", 0) for row in rows), default=0)
    print(f"largest IMD3 change between the two measured periods: {worst:.2f} dB")

    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"CPU: ngspice {seconds:.0f} s, python {own.ru_utime + own.ru_stime:.0f} s")
    print(f"wrote {os.path.relpath(CSV, twotone.ROOT)} and {os.path.relpath(PNG, twotone.ROOT)}")

    return twotone.report_failures(failures)


if __name__ == "__main__":
    twotone.exit_with(main, "interstage")
