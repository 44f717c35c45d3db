"""make attempts: the recorded P1dB attempts, each applied to a copy of the tree and run through the sign-off benches."""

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
TABLE = ROOT / "results" / "attempts.md"
CORNERS = ("tt", "ss_hot")
BENCHES = ("sparam", "ramp")
FIGURES = ("gain_1800_db", "gain_2050_db", "gain_2300_db", "k_min", "gain_ss_db", "p1db_dbm", "pae_p1db_pct",
           "stress_ratio")
WORKERS = 4


def cascode_lines(side, count, first=1):
    drain, gate, source = (f"out{side}", f"cgg_{side}", f"mid_{side}")
    return "\n".join(f"xcg_{side}{index:02d} {drain} {gate} {source} vss sg13_hv_nmos w=100u l=0.6u ng=10"
                     for index in range(first, first + count))


# Each attempt: a line for the table and its edits, (file, text in the design, text in the attempt).
ATTEMPTS = {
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


def copy_tree(name, edits):
    """The committed tree with the attempt's edits, in its own folder; an edit that finds no text fails."""
    tree = kit.tree_copy(FOLDER / name)
    for relative, old, new in edits:
        path = tree / relative
        text = path.read_text()
        if old is None:
            text = new
        elif text.count(old) != 1:
            raise RuntimeError(f"{name}: '{old}' is not in {relative} exactly once")
        else:
            text = text.replace(old, new)
        path.write_text(text)
    return tree


def simulate(name, tree, bench, corner):
    label = f"attempts: {name} {bench} at {corner}"
    print(f"{label} started", flush=True)
    start = time.monotonic()
    # The ramp's band-edge rows are left out: the attempts are compared at 1.95 GHz.
    extra = ["--at", "fc=1.95g"] if bench == "ramp" else []
    out = f"build/signoff/{bench}_{corner}"
    # An attempt is a patch to the schematic, so it runs on the schematic: with the drawn core's
    # layout key, signoff would simulate its unpatched extraction instead.
    result = subprocess.run(["signoff", "sim", "signoff/kotix.toml", bench, "--corner", corner, "--samples", "0", *extra,
                             "--schematic", "--out", out], cwd=tree, capture_output=True, text=True)
    seconds = time.monotonic() - start
    line = re.search(rf"(?m)^{bench} {corner}(?: fc=1.95g)?: (.*)$", result.stdout)
    # signoff sim exits 1 when a row misses, which an attempt may well do; 2 is an error
    if result.returncode not in (0, 1) or not line:
        print(f"{label} failed after {seconds:.0f} s", flush=True)
        raise RuntimeError(f"{label}: signoff sim exited {result.returncode}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    print(f"{label} done in {seconds:.0f} s", flush=True)
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line[1])}


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    trees = {name: copy_tree(name, edits) for name, (_, edits) in ATTEMPTS.items()}
    jobs = [(name, bench, corner) for name in ATTEMPTS for corner in CORNERS for bench in BENCHES]
    figures = {}
    failed = []
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {pool.submit(simulate, name, trees[name], bench, corner): (name, corner) for name, bench, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            name, corner = futures[future]
            try:
                figures.setdefault((name, corner), {}).update(future.result())
            except RuntimeError as error:
                failed.append(str(error))

    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if subprocess.run(["git", "status", "--porcelain", "--", "circuit", "benches", "kotix", "signoff"], cwd=ROOT,
                      capture_output=True, text=True).stdout.strip():
        commit += " with uncommitted changes"
    lines = [f"Generated by `make attempts` (scripts/attempts.py) on {datetime.date.today()} from commit {commit}; "
             "schematic, `signoff sim` of each bench on a copy of the tree with the attempt applied.", "",
             "| Attempt | Corner | " + " | ".join(FIGURES) + " |", "|---|---|" + "---|" * len(FIGURES)]
    for name in ATTEMPTS:
        for corner in CORNERS:
            row = figures.get((name, corner), {})
            cells = [f"{row[key]:.2f}" if key in row else "failed" for key in FIGURES]
            lines.append(f"| {name} | {corner} | " + " | ".join(cells) + " |")
    lines += ["", "| Attempt | What it changes |", "|---|---|"]
    lines += [f"| {name} | {words} |" for name, (words, _) in ATTEMPTS.items()]
    TABLE.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        print("\n".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
