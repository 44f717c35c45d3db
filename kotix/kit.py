"""Plain ngspice runs on the kit outside the sign-off tool: start-up file, corner headers."""

import os
import pathlib
import re
import shutil
import subprocess
import threading
import time
import tomllib

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "kotix.limits.toml"

# ngspice goes on after some of these, so the log is read as well as the exit code
FAILURES = re.compile(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small|no such file|"
                      r"could not find a valid modelname|unable to find definition")

_PRINTING = threading.Lock()


class SimulationError(RuntimeError):
    """An ngspice run that stopped, failed or left no usable output."""


def corners():
    """The locked corners: {name: (process, passives, vdd, temp, vddd)}."""
    with open(LIMITS, "rb") as stream:
        entries = tomllib.load(stream)["corner"]
    return {entry["name"]: (entry["process"], entry.get("res", "typ"), entry["vdd"], entry["temp"], entry["params"]["vddd"])
            for entry in entries}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not pathlib.Path(root, MODELS).is_dir():
        raise RuntimeError("PDK_ROOT does not hold ihp-sg13g2's ngspice models")
    return pathlib.Path(root)


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's OSDI models, one thread."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def corner_header(name="tt", temp=None, res=None, cap=None, hbt=None, process=None, vdd=None, vddd=None):
    """Model, temperature and supply lines of a locked corner; any of them may be changed."""
    corner_process, passives, corner_vdd, corner_temp, corner_vddd = corners()[name]
    process = process or corner_process
    models = pdk_root() / MODELS
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{res or passives}", f".lib {models}/cornerCAP.lib cap_{cap or passives}",
             f".lib {models}/cornerHBT.lib hbt_{hbt or passives}", f".lib {models}/cornerDIO.lib dio_{process}",
             f".include {models}/sg13g2_bondpad.lib",
             f".temp {corner_temp if temp is None else temp}",
             f".param vdd={corner_vdd if vdd is None else vdd} vddd={corner_vddd if vddd is None else vddd}"]
    return "\n".join(lines) + "\n"


def tree_copy(folder, built=()):
    """The project's tracked files as they are in the working tree, and the built files named, in folder."""
    root = LIMITS.parent.parent
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True, check=True).stdout.split()
    for relative in [*files, *built]:
        if not (root / relative).is_file():
            raise FileNotFoundError(f"{root / relative} is missing")
        target = folder / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / relative, target)
    return folder


def timed(label, function, *args, **kwargs):
    """Call function, printing a line as it starts and as it ends with its wall time."""
    announce(f"{label} started")
    start = time.monotonic()
    try:
        result = function(*args, **kwargs)
    except Exception:
        announce(f"{label} failed after {time.monotonic() - start:.0f} s")
        raise
    announce(f"{label} done in {time.monotonic() - start:.0f} s")
    return result


def announce(line):
    with _PRINTING:
        print(line, flush=True)


def run(deck_text, folder, name):
    """Run one deck in folder; returns its log and the CPU seconds it took. A failed run raises."""
    folder = spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        _, status, usage = os.wait4(process.pid, 0)
    text = log_path.read_text(errors="replace")
    if found := FAILURES.search(text):
        raise SimulationError(f"{name}: ngspice reports '{found[0].strip()}', see {log_path}")
    if os.waitstatus_to_exitcode(status) != 0:
        raise SimulationError(f"{name}: ngspice exited with {os.waitstatus_to_exitcode(status)}, see {log_path}")
    return text, usage.ru_utime + usage.ru_stime
