"""make attempts: the recorded P1dB attempts, each applied to a copy of the tree and run through the sign-off benches."""

import argparse
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kotix import kit  # noqa: E402

FOLDER = ROOT / "build" / "attempts"
SPARAM_FIGURES = ("gain_1800_db", "gain_2050_db", "gain_2300_db", "k_min")
FIGURES = ("gain_1800_db", "gain_2050_db", "gain_2300_db", "k_min", "gain_ss_db", "p1db_dbm", "pae_p1db_pct",
           "stress_ratio")
BAND_FIGURES = ("overdrive_margin_db", "main_drain_rest_v")
WORKERS = 6


def cascode_lines(side, count, first=1):
    drain, gate, source = (f"out{side}", f"cgg_{side}", f"mid_{side}")
    return "\n".join(f"xcg_{side}{index:02d} {drain} {gate} {source} vss sg13_hv_nmos w=100u l=0.6u ng=10"
                     for index in range(first, first + count))


# Each attempt: a line for the table and its edits, (file, text in the design, text in the attempt).
CASCODE = {
    "design": ("the circuit as it stands", []),
    "one_device": ("each cascode one 200-finger device, as the first cut drew it", [
        ("circuit/kotix_main.sp", cascode_lines("p", 20), "xcg_p outp cgg_p mid_p vss sg13_hv_nmos w=2000u l=0.6u ng=200"),
        ("circuit/kotix_main.sp", cascode_lines("n", 20), "xcg_n outn cgg_n mid_n vss sg13_hv_nmos w=2000u l=0.6u ng=200"),
    ]),
    "divider": ("cascode gate driven through 2 pF against 6 pF to VSS, a quarter of the CS gate's swing, as the first cut", [
        ("circuit/kotix_main.sp", "xtie_p cgg_p inp cap_cmim w=115.4u l=115.4u",
         "xtie_p cgg_p inp cap_cmim w=36.5u l=36.5u\nxcdn_p cgg_p vss cap_cmim w=63.2u l=63.2u"),
        ("circuit/kotix_main.sp", "xtie_n cgg_n inn cap_cmim w=115.4u l=115.4u",
         "xtie_n cgg_n inn cap_cmim w=36.5u l=36.5u\nxcdn_n cgg_n vss cap_cmim w=63.2u l=63.2u"),
    ]),
    "no_neutralization": ("the tie without the cross-coupled 0.45 pF", [
        ("circuit/kotix_main.sp", "xneut_p outp cgg_n cap_cmim w=17.3u l=17.3u", "* xneut_p removed"),
        ("circuit/kotix_main.sp", "xneut_n outn cgg_p cap_cmim w=17.3u l=17.3u", "* xneut_n removed"),
    ]),
    "wide_cascode": ("cascode 3 mm a side (thirty devices)", [
        ("circuit/kotix_main.sp", cascode_lines("p", 20), cascode_lines("p", 30)),
        ("circuit/kotix_main.sp", cascode_lines("n", 20), cascode_lines("n", 30)),
    ]),
    "feed": ("cascode gate fed through 2 pF from the driver's drain with 4 pF to VSS, in place of the tie", [
        ("circuit/kotix_main.sp", ".subckt kotix_main inp inn outp outn vcas cgs_p cgs_n vss", ".subckt kotix_main inp inn outp outn vcas cgs_p cgs_n vss drvp drvn"),
        ("circuit/kotix_main.sp", "xtie_p cgg_p inp cap_cmim w=115.4u l=115.4u",
         "xtie_p cgg_p drvp cap_cmim w=36.5u l=36.5u\nxcdn_p cgg_p vss cap_cmim w=51.6u l=51.6u"),
        ("circuit/kotix_main.sp", "xtie_n cgg_n inn cap_cmim w=115.4u l=115.4u",
         "xtie_n cgg_n drvn cap_cmim w=36.5u l=36.5u\nxcdn_n cgg_n vss cap_cmim w=51.6u l=51.6u"),
        ("circuit/kotix_core.sp", "xmain mainp mainn outp outn vcas cgs_p cgs_n vss kotix_main",
         "xmain mainp mainn outp outn vcas cgs_p cgs_n vss drvp drvn kotix_main"),
    ]),
    "transformer": ("output transformer sized for 60 ohm at the drains, 2.3 nH a winding", [
        ("circuit/kotix_passives.sp", ".param xfmr_l = 2.4n", ".param xfmr_l = 2.3n"),
    ]),
}

HEAD_TARGET = "xr_head head_ref vss vss rsil w=0.5u l=650u"
BAND = {
    "design": ("the circuit as it stands", []),
    "no_trim": ("the main rest current at 14 mA a side at every corner, the headroom trim's sink removed", [
        ("circuit/kotix_bias.sp", "xn_hdsink vb_main hd_out hd_lim vss", "xn_hdsink vss hd_out hd_lim vss"),
    ]),
    "deeper_trim": ("the headroom target 15 % higher (0.21 V at 27 C), so the slow corners rest at less current", [
        ("circuit/kotix_bias.sp", HEAD_TARGET, "xr_head head_ref vss vss rsil w=0.5u l=750u"),
    ]),
    "l2_3.2": ("L2 at 3.2 nH, as before the band work", [
        ("circuit/kotix_passives.sp", ".param l2_l = 2.8n", ".param l2_l = 3.2n"),
    ]),
    "l2_2.6": ("L2 at 2.6 nH", [
        ("circuit/kotix_passives.sp", ".param l2_l = 2.8n", ".param l2_l = 2.6n"),
    ]),
    "transformer": ("windings at 3.3 nH with 0.4 pF across the drains and 0.5 pF at RFOUT, the hand model's values", [
        ("circuit/kotix_passives.sp", ".param xfmr_l = 2.4n", ".param xfmr_l = 3.3n"),
        ("circuit/kotix_passives.sp", "xcxf_s rfout rfout_gnd cap_cmim w=16.3u l=16.3u", "xcxf_s rfout rfout_gnd cap_cmim w=18.1u l=18.1u"),
        ("circuit/kotix_passives.sp", "xcxf_p outp outn cap_cmim w=30u l=30u", "xcxf_p outp outn cap_cmim w=16.3u l=16.3u"),
    ]),
}


def driver_cascode_lines(side, count):
    return "\n".join(f"xcg_{side}{index} out{side} vcasd mid_{side} vss sg13_hv_nmos w=100u l=0.6u ng=10"
                     for index in range(1, count + 1))


def driver_cascode(count):
    return [("circuit/kotix_driver.sp", driver_cascode_lines(side, 4), driver_cascode_lines(side, count)) for side in "pn"]


def driver_cs(width, fingers):
    return [("circuit/kotix_driver.sp", f"xcs_{side} mid_{side} in{side} vss vss sg13_lv_nmos w=160u l=0.13u ng=32",
             f"xcs_{side} mid_{side} in{side} vss vss sg13_lv_nmos w={width}u l=0.13u ng={fingers}") for side in "pn"]


def c1(side):
    return [("circuit/kotix_core.sp", ".param c1_side = 22u", f".param c1_side = {side}u")]


# The driver's replica diode sets its current density, so a wider CS carries more current at the same VDSAT.
SCALED_DRIVER = driver_cs(240, 48) + driver_cascode(6)
LOW_SUPPLY = {
    "design": ("the circuit as it stands", []),
    "c1_1.0": ("C1 at 1.0 pF, which asks less swing of the driver's drain for the same gate drive", c1(25.8)),
    "driver_cascode": ("the driver's cascode 600 um a side (six devices), less drop in triode at the current peak",
                       driver_cascode(6)),
    "driver_current": ("the driver at 9.6 mA a side (its pmos source 6x the master)", [
        ("circuit/kotix_bias.sp", "xp_drv vb_drv pbias vdd vdd sg13_hv_pmos w=250u l=2u ng=25",
         "xp_drv vb_drv pbias vdd vdd sg13_hv_pmos w=300u l=2u ng=30"),
    ]),
    "scaled_driver": ("the driver scaled by 1.5 (CS 240 um, cascode 600 um, 12 mA a side)", SCALED_DRIVER),
    "scaled_driver_c1_0.85": ("the scaled driver with C1 at 0.85 pF", SCALED_DRIVER + c1(23.8)),
    "retuned": ("C1 at 1.0 pF, the driver's cascode 600 um, L2 at 2.6 nH and 1.8 pF across the driver gates", [
        *c1(25.8), *driver_cascode(6),
        ("circuit/kotix_passives.sp", ".param l2_l = 2.8n", ".param l2_l = 2.6n"),
        ("circuit/kotix_passives.sp", "xcbal_s drv_inp drv_inn cap_cmim w=38.9u l=38.9u",
         "xcbal_s drv_inp drv_inn cap_cmim w=34.4u l=34.4u"),
    ]),
}

# Each set: its attempts, the table it writes, its ramp points (corner, frequency, and VDD and VDDD or None
# for the corner's own), the corners of its sparam runs, and whether it runs on the schematic. An attempt that
# edits the drawn core runs on the schematic, since with the core's layout key signoff would simulate its
# unpatched extraction; the band set edits only the bias and the passives.
SETS = {
    "cascode": (CASCODE, ROOT / "results" / "attempts.md",
                [(corner, "1.95g", None) for corner in ("tt", "ss_hot")], ("tt", "ss_hot"), True),
    "band": (BAND, ROOT / "results" / "attempts_band.md",
             [(corner, frequency, None) for corner in ("tt", "ss_cold", "ss_hot") for frequency in ("1.95g", "2.3g")],
             ("tt", "ss_cold", "ss_hot"), False),
    "low_supply": (LOW_SUPPLY, ROOT / "results" / "attempts_low_supply.md",
                   [("tt", "2.3g", (1.65, 1.08)), ("tt", "1.95g", None), ("ss_cold", "1.8g", None)], ("ss_hot",), True),
}


def copy_tree(folder, edits):
    """The committed tree with the attempt's edits, in its own folder; an edit that finds no text fails."""
    tree = kit.tree_copy(folder, built=["build/extracted/kotix_core_merged.spice", "build/layout/kotix_core.gds"])
    for relative, old, new in edits:
        path = tree / relative
        text = path.read_text()
        if text.count(old) != 1:
            raise RuntimeError(f"{folder.name}: '{old}' is not in {relative} exactly once")
        path.write_text(text.replace(old, new))
    return tree


def point_label(frequency, supply):
    return frequency if supply is None else f"{frequency}, {supply[0]:g} V"


def simulate(name, tree, bench, corner, frequency, supply, schematic):
    where = f" at {point_label(frequency, supply)}" if bench == "ramp" else ""
    label = f"attempts: {name} {bench} at {corner}{where}"
    print(f"{label} started", flush=True)
    start = time.monotonic()
    # The supply is always given, so that a row with a supply of its own adds no second ramp to the run.
    if supply is None:
        supply = kit.corners()[corner][2], kit.corners()[corner][4]
    extra = ["--at", f"fc={frequency}", "--at", f"vdd={supply[0]:g}", "--at", f"vddd={supply[1]:g}"] if bench == "ramp" else []
    extra += ["--schematic"] if schematic else []
    out = f"build/signoff/{bench}_{corner}_{frequency}_{supply[0]:g}"
    result = subprocess.run(["signoff", "sim", "signoff/kotix.toml", bench, "--corner", corner, "--samples", "0", *extra,
                             "--out", out], cwd=tree, capture_output=True, text=True)
    seconds = time.monotonic() - start
    suffix = rf" fc={re.escape(frequency)} vdd={supply[0]:g} vddd={supply[1]:g}" if bench == "ramp" else ""
    line = re.search(rf"(?m)^{bench} {corner}{suffix}: (.*)$", result.stdout)
    # signoff sim exits 1 when a row misses, which an attempt may well do; 2 is an error
    if result.returncode not in (0, 1) or not line:
        print(f"{label} failed after {seconds:.0f} s", flush=True)
        raise RuntimeError(f"{label}: signoff sim exited {result.returncode}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    print(f"{label} done in {seconds:.0f} s", flush=True)
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line[1])}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("set", nargs="?", default="band", choices=SETS, help="which recorded attempts (default band)")
    chosen = parser.parse_args().set
    attempts, table, points, sparam_corners, schematic = SETS[chosen]
    trees = {name: copy_tree(FOLDER / chosen / name, edits) for name, (_, edits) in attempts.items()}
    jobs = [(name, "sparam", corner, "-", None) for name in attempts for corner in sparam_corners]
    jobs += [(name, "ramp", corner, frequency, supply) for name in attempts for corner, frequency, supply in points]
    figures = {}
    failed = []
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {pool.submit(simulate, name, trees[name], bench, corner, frequency, supply, schematic): (name, bench, corner, frequency, supply)
                   for name, bench, corner, frequency, supply in jobs}
        for future in concurrent.futures.as_completed(futures):
            name, bench, corner, frequency, supply = futures[future]
            try:
                values = future.result()
            except RuntimeError as error:
                failed.append(str(error))
                continue
            figures[(name, bench, corner, frequency, supply)] = values

    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if subprocess.run(["git", "status", "--porcelain", "--", "circuit", "benches", "kotix", "signoff"], cwd=ROOT,
                      capture_output=True, text=True).stdout.strip():
        commit += " with uncommitted changes"
    core = "schematic" if schematic else "extracted core"
    figures_shown = FIGURES if chosen == "cascode" else FIGURES + BAND_FIGURES
    lines = [f"Generated by `make attempts` (scripts/attempts.py {chosen}) on {datetime.date.today()} from commit {commit}; "
             f"{core}, `signoff sim` of each bench on a copy of the tree with the attempt applied. The gain and K "
             "columns are the sparam bench's, the same on each frequency's row.", "",
             "| Attempt | Corner | Ramp at | " + " | ".join(figures_shown) + " |",
             "|---|---|---|" + "---|" * len(figures_shown)]
    # the sparam figures go on every ramp row of their corner, or on a row of their own
    rows = list(points) + [(corner, "-", None) for corner in sparam_corners if corner not in {point[0] for point in points}]

    def cell(name, corner, frequency, supply, key):
        if key in SPARAM_FIGURES:
            source, planned = (name, "sparam", corner, "-", None), corner in sparam_corners
        else:
            source, planned = (name, "ramp", corner, frequency, supply), frequency != "-"
        if not planned:
            return "-"
        value = figures.get(source, {}).get(key)
        return "failed" if value is None else f"{value:.2f}"

    for name in attempts:
        for corner, frequency, supply in rows:
            cells = [cell(name, corner, frequency, supply, key) for key in figures_shown]
            lines.append(f"| {name} | {corner} | {point_label(frequency, supply)} | " + " | ".join(cells) + " |")
    lines += ["", "| Attempt | What it changes |", "|---|---|"]
    lines += [f"| {name} | {words} |" for name, (words, _) in attempts.items()]
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        print("\n".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
