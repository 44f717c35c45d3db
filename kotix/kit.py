"""Plain ngspice runs on the kit outside the sign-off tool: start-up file, corner headers."""

import os
import pathlib
import subprocess

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# name: (process, passives, vdd, temp, vddd), as the locked corners
CORNERS = {
    "tt": ("tt", "typ", 1.8, 27, 1.2),
    "ss_cold": ("ss", "wcs", 1.65, -40, 1.08),
    "ss_hot": ("ss", "wcs", 1.65, 105, 1.08),
    "ff_cold": ("ff", "bcs", 1.95, -40, 1.32),
}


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


def corner_header(name, temp=None, res=None, cap=None):
    """Model, temperature and supply lines of a locked corner; passives or temperature may be changed."""
    process, passives, vdd, corner_temp, vddd = CORNERS[name]
    models = pdk_root() / MODELS
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{res or passives}", f".lib {models}/cornerCAP.lib cap_{cap or passives}",
             f".lib {models}/cornerHBT.lib hbt_{passives}", f".lib {models}/cornerDIO.lib dio_{process}",
             f".include {models}/sg13g2_bondpad.lib",
             f".temp {corner_temp if temp is None else temp}", f".param vdd={vdd} vddd={vddd}"]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name):
    """Run one deck in folder and return its log; a failed run raises."""
    folder = spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "rror" in log.replace("error control", ""):
        raise RuntimeError(f"ngspice failed on {deck}; see {folder / (name + '.log')}")
    return log
