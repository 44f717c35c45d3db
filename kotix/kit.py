"""Plain ngspice runs on the kit outside the sign-off tool (start-up file, corner headers), and the commit a sign-off run read."""

import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import threading
import time
import tomllib

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kotix.limits.toml"
TOP = ROOT / "circuit" / "kotix.sp"
EXTRACTED_CORE = ROOT / "build" / "extracted" / "kotix_core_merged.spice"

# ngspice goes on after some of these, so the log is read as well as the exit code
FAILURES = re.compile(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small|no such file|"
                      r"could not find a valid modelname|unable to find definition")

_PRINTING = threading.Lock()


class SimulationError(RuntimeError):
    """An ngspice run that stopped, failed or left no usable output."""


class ProvenanceError(RuntimeError):
    """A sign-off run whose inputs match no commit of this history and not the working tree."""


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


# Decks around the whole circuit

def defined_subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def upper_levels(netlist_text, top=TOP):
    """circuit/kotix.sp with the blocks that the netlist brings left out and the rest included by path."""
    top = pathlib.Path(top)
    given = defined_subcircuits(netlist_text)
    lines = []
    for line in top.read_text().splitlines():
        found = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if found:
            path = (top.parent / found[1]).resolve()
            if defined_subcircuits(path.read_text()) & given:
                continue
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def circuit(core=None):
    """Deck lines that bring in the whole circuit: circuit/kotix.sp, or a core netlist such as the
    extraction with the levels above it."""
    if core is None:
        return f".include {TOP}\n"
    core = pathlib.Path(core).resolve()
    if not core.is_file():
        raise SimulationError(f"{core} is missing (make extraction builds the extracted core)")
    text = core.read_text()
    if "kotix_core" not in defined_subcircuits(text):
        raise SimulationError(f"{core} defines no kotix_core")
    return f".include {core}\n" + upper_levels(text)


def with_circuit(text, lines, name):
    """A bench deck's text with its one .include of ../circuit/kotix.sp replaced by lines."""
    text, count = re.subn(r"(?im)^\.include\s+\.\./circuit/kotix\.sp\s*$", lambda _: lines.rstrip("\n"), text)
    if count != 1:
        raise SimulationError(f"{name} does not include the circuit once")
    return text


def bench_deck(template, header, netlist, top, parameters, control):
    """A bench deck with signoff's header and netlist in place of the circuit, parameters set, own control."""
    text = with_circuit(template.read_text(), f".include {header}\n.include {netlist}\n.include {top}",
                        template.name)
    for name, value in parameters.items():
        text, count = re.subn(rf"(?im)^\.param\s+{name}\s*=.*$", f".param {name} = {value}", text)
        if count != 1:
            raise SimulationError(f"{template.name} has no single .param {name}")
    text, count = re.subn(r"(?is)^\.control\b.*?^\.endc\b", control.strip(), text, flags=re.M)
    if count != 1:
        raise SimulationError(f"{template.name} has no single control section")
    return text


def tree_copy(folder, built=()):
    """The project's tracked files as they are in the working tree, and the built files named, in folder."""
    root = ROOT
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
    # the benches reach the project's scripts through $ROOT, as they do under signoff
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "ROOT": str(ROOT)})
        _, status, usage = os.wait4(process.pid, 0)
    text = log_path.read_text(errors="replace")
    if found := FAILURES.search(text):
        raise SimulationError(f"{name}: ngspice reports '{found[0].strip()}', see {log_path}")
    if os.waitstatus_to_exitcode(status) != 0:
        raise SimulationError(f"{name}: ngspice exited with {os.waitstatus_to_exitcode(status)}, see {log_path}")
    return text, usage.ru_utime + usage.ru_stime


def run_commit(inputs):
    """The commit whose files a sign-off run read, from the digests of the inputs that its report lists.

    The newest commit on HEAD's history whose tracked inputs all match is named; where none does but the
    working tree matches, HEAD with uncommitted changes.
    """
    if not isinstance(inputs, dict) or not inputs:
        raise ProvenanceError("the run's report lists no inputs")

    def git(*arguments, **options):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, **options)
        if result.returncode != 0:
            raise ProvenanceError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout

    tracked = set(git("ls-files", text=True).splitlines())
    digests = {os.path.normpath(name): digest for name, digest in inputs.items()}
    digests = {name: digest for name, digest in digests.items() if name in tracked}
    if not digests:
        raise ProvenanceError("the run's report names no tracked file")

    commits = git("rev-list", "HEAD", text=True).split()
    requests = "".join(f"{commit}:{name}\n" for commit in commits for name in digests)
    blobs = git("cat-file", "--batch", input=requests.encode())
    found, position = [], 0
    for _ in range(len(commits) * len(digests)):
        end = blobs.index(b"\n", position)
        fields = blobs[position:end].split()
        position = end + 1
        if fields[-1] == b"missing":
            found.append(None)
            continue
        size = int(fields[2])
        found.append(hashlib.sha256(blobs[position:position + size]).hexdigest())
        position += size + 1
    wanted = list(digests.values())
    for index, commit in enumerate(commits):
        if found[index * len(wanted):(index + 1) * len(wanted)] == wanted:
            return f"commit {commit[:12]}"

    if all((ROOT / name).is_file() and hashlib.sha256((ROOT / name).read_bytes()).hexdigest() == digest
           for name, digest in digests.items()):
        return f"commit {commits[0][:12]} with uncommitted changes"
    raise ProvenanceError("the run's inputs match no commit of this history and not the working tree; run signoff again")
