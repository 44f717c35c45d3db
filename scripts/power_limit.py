"""What holds the output below 14 dBm at each corner: cascode, stack, main stage, driver, transformer and chain runs,
and the chain at power on the sign-off ramps."""

import argparse
import concurrent.futures
import datetime
import io
import json
import math
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kotix import kit, measure  # noqa: E402
import ramp_post  # noqa: E402

FOLDER = ROOT / "build" / "power"
RESULTS = ROOT / "results" / "power_limit.md"
CIRCUIT = ROOT / "circuit"
PASSIVES = CIRCUIT / "kotix_passives.sp"
WIRES = CIRCUIT / "kotix_wires.sp"
MAIN = CIRCUIT / "kotix_main.sp"
DRIVER = CIRCUIT / "kotix_driver.sp"
CORE = CIRCUIT / "kotix_core.sp"
BIAS = CIRCUIT / "kotix_bias.sp"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
WORKERS = 2

FREQUENCY = 1.95e9
BAND = [1.8e9, 1.95e9, 2.05e9, 2.3e9]
TARGET_DBM = 14.0
LOAD = 50.0
IREF = 50e-6

# bias points
DRIVER_REST_MA = 8.0
THIN_RATING = 1.65
THICK_RATING = 3.3
MID_FLOOR = 0.1

# variants of the main stage
DIVIDER_UP_PF = 2.0
DIVIDER_DOWN_PF = 6.0

# envelopes
STAGE_SERIES_OHM = 5.0
STAGE_LOW_V, STAGE_HIGH_V = 0.01, 1.1
DRIVER_LOW_DBM, DRIVER_HIGH_DBM = -30.0, 15.0
CHAIN_LOW_DBM, CHAIN_HIGH_DBM = -30.0, 6.0
HOLD = 30e-9
RAMP = 240e-9
STEP = 10e-12
WINDOW_CYCLES = 2
OPTIONS = ".option method=gear reltol=1e-4"
TIGHT_OPTIONS = ".option method=trap reltol=1e-5"
TIGHT_STEP = 5e-12
TIGHT_CORNER = "ss_hot"
CW_LOW_UNTIL = 100e-9
CW_END = 250e-9

# sign-off ramps
RAMPS = ROOT / "build" / "signoff" / "kotix" / "spec" / "ramp"
RAMP_RUNS = [("_fc_1.8g", 1.8e9), ("", 1.95e9), ("_fc_2.3g", 2.3e9)]
RAMP_LEVELS_DBM = [0, 4, 8, 10, 12, 13, 14, 15]
TAPS = [("rf_src",), ("xkotix.drvp", "xkotix.drvn"), ("xkotix.mainp", "xkotix.mainn"), ("xkotix.outp", "xkotix.outn"),
        ("rfout",)]
STAGES = ["driver, rf_src to drvp-drvn", "interstage, drvp-drvn to mainp-mainn",
          "main stage, mainp-mainn to outp-outn", "transformer, outp-outn to rfout"]
EXTRACTED_MARK = "* kotix_core, extracted by the project"
AGREEMENT_DB = 0.002
CHAIN_FIGURE = ROOT / "doc" / "power_chain.png"
CHAIN_HEADING = "## Chain at power on the sign-off ramps"
CHAIN_PLOT_FROM_DBM = -4.0
CHAIN_PLOT_FLOOR_DB = -5.0
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}

FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")


class PowerError(RuntimeError):
    """A run that printed no usable figure, or a circuit file that no longer reads as expected."""


# Circuit files

def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise PowerError(f"cannot read {path}: {error}") from None


def microns(text, name):
    found = re.search(rf"\b{name}=([0-9.]+)u\b", text)
    if not found:
        raise PowerError(f"no {name} in microns on '{text}'")
    return float(found[1])


def device(path, name):
    """Model and sizes of one instance line, without its comment."""
    found = re.search(rf"(?m)^{name}\s+(?:\S+\s+){{4}}(sg13_\w+\s+[^$\n]*?)\s*(?:\$.*)?$", read(path))
    if not found:
        raise PowerError(f"no {name} in {path.name}")
    return found[1]


def cascode(path):
    """The p side's cascode devices of a stage file: their count and the sizes of each."""
    lines = re.findall(r"(?m)^xcg_p\d*\s+(?:\S+\s+){4}(sg13_hv_nmos\s+[^$\n]*?)\s*(?:\$.*)?$", read(path))
    if not lines or len(set(lines)) != 1:
        raise PowerError(f"{path.name}: the cascode is not a row of equal sg13_hv_nmos devices")
    return len(lines), lines[0]


def c1_side_um():
    found = re.search(r"(?m)^\.param c1_side\s*=\s*([0-9.]+)u\b", read(CORE))
    if not found:
        raise PowerError("no c1_side in the core")
    return float(found[1])


def cmim_side_um(picofarads):
    """Side of a square cap_cmim: 1.5 fF/um^2 of area and 0.04 fF/um of perimeter."""
    femtofarads = 1e3 * picofarads
    return (-0.16 + math.sqrt(0.16 ** 2 + 4 * 1.5 * femtofarads)) / (2 * 1.5)


def edit(text, pattern, replacement, count=1):
    changed, found = re.subn(pattern, lambda _: replacement, text, flags=re.M)
    if found != count:
        raise PowerError(f"'{pattern}' matched {found} lines, {count} expected")
    return changed


@dataclass(frozen=True)
class Case:
    name: str
    cascode: str = "split"  # split as drawn, or single
    gate: str = "tie"       # tie, divider or source
    ratio: float = 1.0      # CG gate swing over CS gate swing, source only
    about: str = ""

    @property
    def subckt(self):
        return "kotix_main_" + re.sub(r"\W", "_", self.name)


CASES = [
    Case("design", about="the design: twenty 100 um CG devices a side, CG gate tied to its own CS gate through "
                         "four 5 pF units, 0.45 pF cross-coupled neutralization"),
    Case("single", cascode="single", about="as the design, with each side's CG one 2 mm device of 200 fingers"),
    Case("divider", gate="divider", about="as the design, with the CG gate on 2 pF from its own CS gate and 6 pF to VSS"),
    Case("k1", gate="source", about="as the design, with the CG gate on an ideal source that follows its CS gate's "
                                    "swing, DC at VCAS"),
    Case("k1.7", gate="source", ratio=1.7, about="as k1, at 1.7 times the CS gate's swing"),
]
DESIGN = CASES[0]


def main_subckt(case):
    """The main stage's file as a subckt of this case, with zero-volt probes on its gate currents."""
    text = read(MAIN)
    text = edit(text, r"^\.subckt kotix_main\b", f".subckt {case.subckt}")
    text = edit(text, r"^\.ends kotix_main\b", f".ends {case.subckt}")
    count, sizes = cascode(MAIN)
    width, fingers = count * microns(sizes, "w"), count * int(re.search(r"\bng=(\d+)", sizes)[1])
    length = microns(sizes, "l")
    extra = []
    for side in "pn":
        net = f"in{side}"
        text = edit(text, rf"^xcs_{side} mid_{side} {net} ", f"vcsg_{side} {net} csg_{side} 0\n"
                                                              f"xcs_{side} mid_{side} csg_{side} ")
        if case.cascode == "single":
            text = edit(text, rf"^xcg_{side}\d+ .*\n", "", count)
            extra.append(f"xcg_{side} out{side} cgg_{side} mid_{side} vss sg13_hv_nmos w={width:g}u l={length:g}u "
                         f"ng={fingers}")
        ties = re.findall(rf"(?m)^xtie_{side}\d* {net} cgg_{side} .*$", text)
        if not ties:
            raise PowerError(f"{MAIN.name}: no tie from {net} to cgg_{side}")
        if case.gate == "source":
            text = edit(text, rf"^xrg_{side} .*\n", "")
            for line in ties:
                text = edit(text, rf"^{re.escape(line)}\n", "")
            other = "inn" if side == "p" else "inp"
            extra += [f"bcg_{side} cgsrc_{side} vss v='v(vcas) + {case.ratio:g}*(v({net}) - v({other}))/2'",
                      f"vcgs_{side} cgsrc_{side} cgg_{side} 0"]
            continue
        extra.append(f"vtie_{side} {net} tie_{side} 0")
        if case.gate == "divider":
            up, down = cmim_side_um(DIVIDER_UP_PF), cmim_side_um(DIVIDER_DOWN_PF)
            for line in ties:
                text = edit(text, rf"^{re.escape(line)}\n", "")
            extra += [f"xtie_{side} tie_{side} cgg_{side} cap_cmim w={up:.1f}u l={up:.1f}u",
                      f"xdown_{side} cgg_{side} vss cap_cmim w={down:.1f}u l={down:.1f}u"]
        else:
            for line in ties:
                text = edit(text, rf"^{re.escape(line)}$", line.replace(f" {net} ", f" tie_{side} ", 1))
    return edit(text, rf"^\.ends {case.subckt}\b", "\n".join(extra) + f"\n.ends {case.subckt}")


def core_subckt():
    """The core's file with zero-volt probes between each C1 and its main gate."""
    text = edit(read(CORE), r"^\.subckt kotix_core\b", ".subckt kotix_core_probed")
    text = edit(text, r"^\.ends kotix_core\b", ".ends kotix_core_probed")
    for side in "pn":
        text = edit(text, rf"^xc1_{side} main{side} drv{side} ", f"vc1_{side} c1_{side} main{side} 0\n"
                                                               f"xc1_{side} c1_{side} drv{side} ")
    return text


# Runs

class Runner:
    def __init__(self):
        self.cpu = 0.0
        self.count = 0
        self.lock = threading.Lock()
        self.slots = threading.Semaphore(WORKERS)

    def run(self, deck, corner, name):
        folder = FOLDER / corner / name
        shutil.rmtree(folder, ignore_errors=True)
        with self.slots:
            log, cpu = kit.timed(f"power: {name} at {corner}", kit.run, deck, folder, name)
        with self.lock:
            self.cpu += cpu
            self.count += 1
        return folder, log


def echoed(log, names):
    found = dict(FIGURE.findall(log))
    values = {}
    for name in names:
        if name not in found:
            raise PowerError(f"the run printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise PowerError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise PowerError(f"{name} = {found[name]} is not finite")
    return values


def header(corner):
    return kit.corner_header(corner) + f".include {PASSIVES}\n.include {WIRES}\n"


def supply(corner):
    return kit.corners()[corner][2]


def first_crossing(x, y, level):
    """x where y first reaches level going up, by interpolation; None if it never does."""
    above = np.nonzero(y >= level)[0]
    if above.size == 0:
        return None
    index = int(above[0])
    if index == 0:
        return float(x[0])
    share = (level - y[index - 1]) / (y[index] - y[index - 1])
    return float(x[index - 1] + share * (x[index] - x[index - 1]))


def last_above(x, y, level):
    """x where y last stays at or above level before it first falls below, by interpolation."""
    below = np.nonzero(y < level)[0]
    if below.size == 0:
        return float(x[-1])
    index = int(below[0])
    if index == 0:
        return None
    share = (y[index - 1] - level) / (y[index - 1] - y[index])
    return float(x[index - 1] + share * (x[index] - x[index - 1]))


# Cascode, stacks and bias at DC and 1.95 GHz

def cg_lines(drain, gate, source, prefix, path=MAIN, single=False):
    count, sizes = cascode(path)
    if single:
        width = count * microns(sizes, "w")
        fingers = count * int(re.search(r"\bng=(\d+)", sizes)[1])
        return f"{prefix} {drain} {gate} {source} 0 sg13_hv_nmos w={width:g}u l={microns(sizes, 'l'):g}u ng={fingers}"
    return "\n".join(f"{prefix}{index + 1:02d} {drain} {gate} {source} 0 {sizes}" for index in range(count))


def bias_deck(corner):
    vdd = supply(corner)
    cs = device(MAIN, "xcs_p")
    return f"""* Kotix bias block at its operating point, with one main side on its VB_MAIN and VCAS
{header(corner)}.include {BIAS}

* bias block from the reference
vbvdd bvdd 0 {vdd}
ibref bvdd iref {IREF:g}
xbias iref bvdd 0 0 0 bvb_drv bvb_main bvcas bvcasd bvcas bvcas bibdet brep_drv brep_main kotix_bias

* main stack
vsd sdrain 0 {vdd}
xscs smid bvb_main 0 0 {cs}
{cg_lines("sdrain", "bvcas", "smid", "xscg")}

.control
op
echo "bias_vcasd = $&v(bvcasd)"
echo "bias_vcas = $&v(bvcas)"
echo "bias_vb_main = $&v(bvb_main)"
echo "bias_vb_drv = $&v(bvb_drv)"
let rest = -1e3*i(vsd)
echo "main_rest_ma = $&rest"
echo "main_mid_rest = $&v(smid)"
.endc
.end
"""


def bias_figures(log):
    return echoed(log, ["bias_vcasd", "bias_vcas", "bias_vb_main", "bias_vb_drv", "main_rest_ma", "main_mid_rest"])


def cascode_deck(corner, vcas, vcasd, rest_ma):
    vdd = supply(corner)
    cs, driver_cs = device(MAIN, "xcs_p"), device(DRIVER, "xcs_p")
    return f"""* Kotix main side and driver side at DC, cascode at 1.95 GHz, on the bias block's VCAS and VCASD
{header(corner)}
* CS alone
vcsg csg 0 0.6
vcsd csd 0 0.2
xcs csd csg 0 0 {cs}

* CG alone at the rest current, which draws its source down
vcgg cgg 0 {vcas:.6f}
vcgd cgd 0 {vdd}
icgs cgs 0 {rest_ma:.6f}m
{cg_lines("cgd", "cgg", "cgs", "xcg")}

* driver stack under the bias block's VCASD
vdb dgate 0 0.6
vdcas dcas 0 {vcasd:.6f}
vdrd ddrain 0 {vdd}
xdcs dmid dgate 0 0 {driver_cs}
{cg_lines("ddrain", "dcas", "dmid", "xdcg", DRIVER)}

* CG current gain, driven at its source, drawn and as one device
* The inductor holds the shared node at DC only.
vah ahold 0 0.2
lah ahold amid 1
iac 0 amid dc 0 ac 1
vacs acsg 0 0.6
xacs amid acsg 0 0 {cs}
vacg acgg 0 {vcas:.6f}
vacd acd 0 {vdd}
{cg_lines("acd", "acgg", "amid", "xacg")}
vbh bhold 0 0.2
lbh bhold bmid 1
ibc 0 bmid dc 0 ac 1
vbcs bcsg 0 0.6
xbcs bmid bcsg 0 0 {cs}
vbcg bcgg 0 {vcas:.6f}
vbcd bcd 0 {vdd}
{cg_lines("bcd", "bcgg", "bmid", "xbcg", single=True)}

* gate impedances: CG drawn, CG as one device, CS
vzg zg 0 {vcas:.6f} ac 1
vzd zd 0 {vdd}
vzs zs 0 0.2
{cg_lines("zd", "zg", "zs", "xzcg")}
vyg yg 0 {vcas:.6f} ac 1
vyd yd 0 {vdd}
vys ys 0 0.2
{cg_lines("yd", "yg", "ys", "xycg", single=True)}
vxg xg 0 0.6 ac 1
vxd xd 0 0.2
xxcs xd xg 0 0 {cs}

.control
op
let cg_vs = v(cgs)
let cg_fug = @n.xcg01.nsg13_hv_nmos[fug]
let cg_gm = @n.xcg01.nsg13_hv_nmos[gm]
let cg_ids = @n.xcg01.nsg13_hv_nmos[ids]
echo "cg_source_rest = $&cg_vs"
echo "cg_fug_rest = $&cg_fug"
let cg_gmid = cg_gm/cg_ids
echo "cg_gm_over_id_rest = $&cg_gmid"

dc vcsg 0.3 1.3 0.5m
meas dc vgs_first find v(csg) when i(vcsd)=-{rest_ma:.6f}m
alter vcsg = vgs_first
op
let vdsat_first = @n.xcs.nsg13_lv_nmos[vdss]
set vdsat = "$&vdsat_first"
alter vcsd = $vdsat
dc vcsg 0.3 1.3 0.5m
meas dc vgs_rest find v(csg) when i(vcsd)=-{rest_ma:.6f}m
set vgs = "$&vgs_rest"
echo "cs_vgs = $vgs"
echo "cs_vdsat = $vdsat"

dc vdb 0.3 1.2 0.5m
meas dc vbd_rest find v(dgate) when i(vdrd)=-{DRIVER_REST_MA}m
meas dc dmid_rest find v(dmid) when i(vdrd)=-{DRIVER_REST_MA}m
echo "driver_vb = $&vbd_rest"
echo "driver_mid_rest = $&dmid_rest"

alter vacs = $vgs
alter vbcs = $vgs
alter vah = $vdsat
alter vbh = $vdsat
alter vzs = $vdsat
alter vys = $vdsat
alter vxg = $vgs
alter vxd = $vdsat
ac dec 50 1e7 1e11
wrdata cg_gain.txt i(vacd) i(vbcd)
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
wrdata gate_z.txt i(vzg) i(vyg) i(vxg)
.endc
.end
"""


def cascode_figures(folder, log, vcas, rest_ma):
    names = ["cg_source_rest", "cg_fug_rest", "cg_gm_over_id_rest", "cs_vgs", "cs_vdsat", "driver_vb",
             "driver_mid_rest"]
    values = echoed(log, names)
    count, sizes = cascode(MAIN)
    width = count * microns(sizes, "w")
    figures = {name: values[name] for name in names if name not in ("cg_source_rest", "cg_fug_rest")}
    figures["cg_density_rest_ua_um"] = 1e3 * rest_ma / width
    figures["cg_vgs_rest_v"] = vcas - values["cg_source_rest"]
    figures["cg_source_rest_v"] = values["cg_source_rest"]
    figures["cg_ft_rest_ghz"] = 1e-9 * values["cg_fug_rest"]

    gain = measure.read_wrdata_complex(folder / "cg_gain.txt", ["split", "single"])
    for tag in ("split", "single"):
        frequency, magnitude = gain["x"].real, np.abs(gain[tag])
        low = float(magnitude[0])
        falling = np.nonzero(magnitude <= low / math.sqrt(2))[0]
        if falling.size == 0:
            raise PowerError("the CG current gain never falls by 3 dB below 100 GHz")
        index = int(falling[0])
        f3db = float(np.exp(np.interp(low / math.sqrt(2), magnitude[[index, index - 1]],
                                      np.log(frequency[[index, index - 1]]))))
        figures[f"cg_gain_low_{tag}"] = low
        figures[f"cg_gain_1950_{tag}"] = float(np.interp(FREQUENCY, frequency, magnitude))
        figures[f"cg_f3db_{tag}_ghz"] = 1e-9 * f3db

    probes = measure.read_wrdata_complex(folder / "gate_z.txt", ["split", "single", "cs"])
    for tag in ("split", "single", "cs"):
        impedance = -1 / complex(probes[tag][0])
        figures[f"gate_r_{tag}_ohm"] = impedance.real
        figures[f"gate_x_{tag}_ohm"] = impedance.imag
    return figures


# Output transformer between the drains and 50 ohm

def transformer_deck(corner):
    return f"""* Kotix output transformer between the drains and 50 ohm
{header(corner)}
xpass 0 bal_p bal_n 0 l1_p l1_n 0 gate_p gate_n 0 outp outn tap rfout 0 0 0 kotix_passives
vtap tap 0 0
rload rfout 0 {LOAD}
iin outn outp dc 0 ac 1
.control
ac lin 11 1.8g 2.3g
wrdata transformer.txt v(outp) v(outn) v(rfout)
.endc
.end
"""


def transformer_figures(folder, vdd):
    data = measure.read_wrdata_complex(folder / "transformer.txt", ["p", "n", "out"])
    figures = {}
    for frequency in BAND:
        index = int(np.argmin(np.abs(data["x"] - frequency)))
        if abs(data["x"][index] - frequency) > 1e6:
            raise PowerError(f"no transformer point at {frequency / 1e9:g} GHz")
        drains = data["p"][index] - data["n"][index]
        delivered = 0.5 * float(np.real(drains))
        out = abs(data["out"][index]) ** 2 / (2 * LOAD)
        admittance = 1 / drains
        tag = f"{frequency / 1e6:.0f}"
        figures[f"xfmr_loss_{tag}_db"] = 10 * math.log10(delivered / out)
        figures[f"xfmr_rpar_{tag}_ohm"] = 1 / float(np.real(admittance))
        figures[f"xfmr_xpar_{tag}_ohm"] = -1 / float(np.imag(admittance))

    # A class-B side carries a half sine whose fundamental is half its peak.
    drain_w = 1e-3 * 10 ** (TARGET_DBM / 10) * 10 ** (figures["xfmr_loss_1950_db"] / 10)
    between = math.sqrt(2 * drain_w * figures["xfmr_rpar_1950_ohm"])
    fundamental = between / figures["xfmr_rpar_1950_ohm"]
    figures["need_drain_mw"] = 1e3 * drain_w
    figures["need_swing_side_v"] = between / 2
    figures["need_knee_v"] = vdd - between / 2
    figures["need_fundamental_ma"] = 1e3 * fundamental
    figures["need_peak_ma"] = 2e3 * fundamental
    return figures


# Main stage alone

def ramp_envelope(low, high):
    return f"benv env 0 v='{low}*pow({high / low:.6g}, min(max((time - {HOLD})/{RAMP}, 0), 1))'"


def step_envelope(low, high):
    return f"benv env 0 v='time < {CW_LOW_UNTIL} ? {low} : {high:.6g}'"


def stage_deck(corner, case, vb, vcas, envelope=None, stop=HOLD + RAMP, options=OPTIONS, step=STEP):
    lines = [f"* Kotix main stage alone, {case.about}", header(corner), main_subckt(case),
             "vvdd vdd 0 {vdd}", f"vvcas vcas 0 {vcas:.6f}", f"vvb vb 0 {vb:.6f}",
             envelope or ramp_envelope(STAGE_LOW_V, STAGE_HIGH_V),
             f"bsrc_p src_p 0 v='{vb:.6f} + v(env)*sin(2*3.141592654*{FREQUENCY:g}*time)'",
             f"bsrc_n src_n 0 v='{vb:.6f} - v(env)*sin(2*3.141592654*{FREQUENCY:g}*time)'",
             "xpass 0 bal_p bal_n 0 l1_p l1_n tapd in_p in_n vb out_p out_n tap rfout 0 0 0 kotix_passives",
             "xwires bal_p bal_n l1_p l1_n in_p in_n drn_p drn_n tapd tap vdd 0 rfout 0 kotix_wires",
             f"xmain in_p in_n drn_p drn_n vcas cgs_p cgs_n 0 {case.subckt}",
             f"rload rfout 0 {LOAD}"]
    for side in "pn":
        lines += [f"rsrc_{side} src_{side} port_{side} {STAGE_SERIES_OHM}",
                  f"vin_{side} port_{side} in_{side} 0",
                  f"vdrn_{side} drn_{side} out_{side} 0"]
    saved = ["v(src_p)", "v(rfout)", "i(vvdd)", "v(xmain.mid_p)", "v(xmain.cgg_p)"]
    saved += [f"{kind}({name})" for side in "pn" for kind, name in
              [("v", f"in_{side}"), ("i", f"vin_{side}"), ("i", f"v.xmain.vcsg_{side}"), ("v", f"drn_{side}"),
               ("i", f"vdrn_{side}"), ("i", f"v.xmain.{'vcgs' if case.gate == 'source' else 'vtie'}_{side}")]]
    if case.gate == "source":
        saved += ["v(xmain.cgg_n)"]
    lines += [options, f".tran {step:g} {stop:g} 0 {step:g}", ".control", "run",
              f"write stage.raw {' '.join(saved)}", ".endc", ".end", ""]
    return "\n".join(lines)


def power(voltage, current):
    """Real power at the fundamental from window phasors, into the current's direction."""
    return 0.5 * np.real(voltage * np.conj(current))


class Windows:
    """Phasors, means and extremes of a raw file's vectors over consecutive two-cycle windows."""

    def __init__(self, path):
        self.vectors = measure.read_raw(path)
        self.time = self.vector("time")
        self.period = WINDOW_CYCLES / FREQUENCY
        count = int((self.time[-1] - self.time[0]) / self.period)
        self.centres = self.time[0] + (np.arange(count) + 0.5) * self.period

    def vector(self, name):
        if name not in self.vectors:
            raise PowerError(f"{name} is not in the raw file")
        return self.vectors[name]

    def phasor(self, name):
        return measure.cycle_phasors(self.time, self.vector(name), FREQUENCY, WINDOW_CYCLES)[1]

    def mean(self, name):
        return measure.window_means(self.time, self.vector(name), self.period)[:self.centres.size]

    def spans(self):
        starts = np.searchsorted(self.time, self.centres - self.period / 2)
        stops = np.searchsorted(self.time, self.centres + self.period / 2, side="right")
        return zip(starts, stops)

    def extremes(self, values):
        """Largest and smallest of an array of samples in each window."""
        highest = np.array([values[start:stop].max() for start, stop in self.spans()])
        lowest = np.array([values[start:stop].min() for start, stop in self.spans()])
        return highest, lowest

    def peaks(self, values):
        """Index of the largest sample in each window."""
        return np.array([start + int(np.argmax(values[start:stop])) for start, stop in self.spans()])


def stage_curves(folder, case, vdd):
    windows = Windows(folder / "stage.raw")
    get = windows.phasor
    cg_probe = "vcgs" if case.gate == "source" else "vtie"
    sides = {side: {"in": get(f"in_{side}"), "port": get(f"i(vin_{side})"), "cs": get(f"i(v.xmain.vcsg_{side})"),
                    "cg": get(f"i(v.xmain.{cg_probe}_{side})"), "drn": get(f"drn_{side}"),
                    "vdrn": get(f"i(vdrn_{side})")} for side in "pn"}
    curves = {"time": windows.centres, "source_v": np.abs(get("src_p")), "out_v": np.abs(get("rfout")),
              "supply_w": -vdd * windows.mean("i(vvdd)")}
    curves["out_w"] = curves["out_v"] ** 2 / (2 * LOAD)
    curves["drain_w"] = sum(power(s["drn"], s["vdrn"]) for s in sides.values())
    curves["cs_w"] = sum(power(s["in"], s["cs"]) for s in sides.values())
    if case.gate == "source":
        cgg = {"p": get("xmain.cgg_p"), "n": get("xmain.cgg_n")}
        curves["cg_w"] = sum(power(cgg[side], sides[side]["cg"]) for side in "pn")
        curves["drive_w"] = sum(power(s["in"], s["port"]) for s in sides.values()) + curves["cg_w"]
    else:
        curves["cg_w"] = sum(power(s["in"], s["cg"]) for s in sides.values())
        curves["drive_w"] = sum(power(s["in"], s["port"]) for s in sides.values())
    side = sides["p"]
    curves["gate_z"] = side["in"] / (side["cs"] + side["cg"]) if case.gate != "source" else side["in"] / side["cs"]
    curves["cs_gate_swing_v"] = np.abs(side["in"])
    curves["cgg_swing_v"] = np.abs(get("xmain.cgg_p"))
    curves["mid_swing_v"] = np.abs(get("xmain.mid_p"))
    curves["drain_swing_v"] = np.abs(side["drn"])
    curves["mid_dc_v"] = windows.mean("xmain.mid_p")

    gate, mid, drain = windows.vector("in_p"), windows.vector("xmain.mid_p"), windows.vector("drn_p")
    cgg = windows.vector("xmain.cgg_p")
    curves["cs_vgs_peak_v"], _ = windows.extremes(gate)
    curves["cs_vds_peak_v"], _ = windows.extremes(mid)
    curves["cg_vds_peak_v"], _ = windows.extremes(drain - mid)
    curves["cg_vgd_peak_v"], _ = windows.extremes(drain - cgg)
    curves["cgg_peak_v"], _ = windows.extremes(cgg)
    _, curves["drain_low_v"] = windows.extremes(drain)
    current = -1e3 * windows.vector("i(vdrn_p)")
    peaks = windows.peaks(current)
    curves["drain_peak_ma"] = current[peaks]
    curves["mid_at_peak_v"] = mid[peaks]
    curves["cgg_at_peak_v"] = cgg[peaks]
    return curves


def at(curves, moment, name):
    return float(np.interp(moment, curves["time"], curves[name]))


def stage_figures(curves, vcas):
    ramp = (curves["time"] > HOLD + WINDOW_CYCLES / FREQUENCY) & (curves["time"] < HOLD + RAMP)
    hold = (curves["time"] > HOLD / 2) & (curves["time"] < HOLD)
    level_db = 20 * np.log10(curves["source_v"])
    out_dbm = 10 * np.log10(np.maximum(curves["out_w"], 1e-30) / 1e-3)
    p1db, p1db_in_db, reference = measure.p1db(level_db[ramp], out_dbm[ramp])
    moment = float(np.interp(p1db_in_db, level_db[ramp], curves["time"][ramp]))

    def dbm(watts):
        return 10 * math.log10(watts / 1e-3) if watts > 0 else math.nan

    drive = at(curves, moment, "drive_w")
    figures = {
        "gain_v_db": float(np.mean(20 * np.log10(curves["out_v"] / (2 * curves["cs_gate_swing_v"]))[hold])),
        "p1db_dbm": p1db,
        "p1db_drain_dbm": dbm(at(curves, moment, "drain_w")),
        "p1db_source_v": 10 ** (p1db_in_db / 20),
        "pae_p1db_pct": measure.pae_percent(1e-3 * 10 ** (p1db / 10), max(drive, 0.0), at(curves, moment, "supply_w")),
        "drive_p1db_mw": 1e3 * drive,
        "cs_gate_swing_p1db_v": at(curves, moment, "cs_gate_swing_v"),
        "cgg_over_csg_p1db": at(curves, moment, "cgg_swing_v") / at(curves, moment, "cs_gate_swing_v"),
        "mid_over_drain_p1db": at(curves, moment, "mid_swing_v") / at(curves, moment, "drain_swing_v"),
        "mid_dc_p1db_v": at(curves, moment, "mid_dc_v"),
        "mid_at_peak_p1db_v": at(curves, moment, "mid_at_peak_v"),
        "cgg_over_vcas_p1db_v": at(curves, moment, "cgg_at_peak_v") - vcas,
        "drain_low_p1db_v": at(curves, moment, "drain_low_v"),
        "drain_peak_p1db_ma": at(curves, moment, "drain_peak_ma"),
        "cs_vgs_peak_p1db_v": at(curves, moment, "cs_vgs_peak_v"),
        "cs_vds_peak_p1db_v": at(curves, moment, "cs_vds_peak_v"),
        "cg_vds_peak_p1db_v": at(curves, moment, "cg_vds_peak_v"),
        "cg_vgd_peak_p1db_v": at(curves, moment, "cg_vgd_peak_v"),
        "pmax_dbm": float(out_dbm[ramp].max()),
    }
    reached = first_crossing(curves["time"][ramp], out_dbm[ramp], TARGET_DBM)
    keys = ["drive_14dbm_mw", "drive_cs_14dbm_mw", "drive_cg_14dbm_mw", "compression_14dbm_db", "power_gain_14dbm_db",
            "cs_gate_swing_14dbm_v", "drain_peak_14dbm_ma", "drain_low_14dbm_v", "mid_at_peak_14dbm_v",
            "cgg_over_vcas_14dbm_v", "cgg_over_csg_14dbm",
            "cs_vgs_peak_14dbm_v", "cg_vds_peak_14dbm_v"]
    if reached is None:
        figures.update({key: math.nan for key in keys})
    else:
        drive = 1e3 * at(curves, reached, "drive_w")
        figures.update({
            "drive_14dbm_mw": drive,
            "drive_cs_14dbm_mw": 1e3 * at(curves, reached, "cs_w"),
            "drive_cg_14dbm_mw": 1e3 * at(curves, reached, "cg_w"),
            "compression_14dbm_db": reference - (TARGET_DBM - float(np.interp(reached, curves["time"][ramp],
                                                                              level_db[ramp]))),
            "power_gain_14dbm_db": TARGET_DBM - 10 * math.log10(drive) if drive > 0 else math.nan,
            "cs_gate_swing_14dbm_v": at(curves, reached, "cs_gate_swing_v"),
            "drain_peak_14dbm_ma": at(curves, reached, "drain_peak_ma"),
            "drain_low_14dbm_v": at(curves, reached, "drain_low_v"),
            "mid_at_peak_14dbm_v": at(curves, reached, "mid_at_peak_v"),
            "cgg_over_vcas_14dbm_v": at(curves, reached, "cgg_at_peak_v") - vcas,
            "cgg_over_csg_14dbm": at(curves, reached, "cgg_swing_v") / at(curves, reached, "cs_gate_swing_v"),
            "cs_vgs_peak_14dbm_v": at(curves, reached, "cs_vgs_peak_v"),
            "cg_vds_peak_14dbm_v": at(curves, reached, "cg_vds_peak_v"),
        })
    load_moment = moment if reached is None else reached
    impedance = complex(np.interp(load_moment, curves["time"], curves["gate_z"].real),
                        np.interp(load_moment, curves["time"], curves["gate_z"].imag))
    figures["gate_r_ohm"], figures["gate_x_ohm"] = impedance.real, impedance.imag
    return figures, impedance


def compression_check(curves):
    """Gain drop between the two held levels of a stepped CW run, and the drift over its last 60 ns."""
    gain = 10 * np.log10(np.maximum(curves["out_w"], 1e-30)) - 20 * np.log10(curves["source_v"])
    low = (curves["time"] > CW_LOW_UNTIL - 30e-9) & (curves["time"] < CW_LOW_UNTIL - 2e-9)
    late = curves["time"] > CW_END - 30e-9
    earlier = (curves["time"] > CW_END - 60e-9) & (curves["time"] <= CW_END - 30e-9)
    return {"cw_compression_db": float(np.mean(gain[low]) - np.mean(gain[late])),
            "cw_drift_db": float(np.mean(gain[earlier]) - np.mean(gain[late]))}


# Stack and cascode at the current peak

def peak_deck(corner, vb, vcas, ratios, knee, peak_ma):
    """Stacks whose CG gate follows the CS gate at each ratio, and the CG alone lifted until it carries the peak."""
    cs = device(MAIN, "xcs_p")
    stacks = "\n".join(
        f"bsg_{tag} cgg_{tag} 0 v='{vcas:.6f} + {ratio:.6f}*(v(sgate) - {vb:.6f})'\n"
        f"vpd_{tag} sdrain drn_{tag} 0\n"
        f"xscs_{tag} mid_{tag} sgate 0 0 {cs}\n"
        f"{cg_lines(f'drn_{tag}', f'cgg_{tag}', f'mid_{tag}', f'xscg_{tag}_')}" for tag, ratio in ratios.items())
    saved = " ".join(f"i(vpd_{tag}) v(mid_{tag})" for tag in ratios)
    return f"""* Kotix main side at its current peak
{header(corner)}
* stacks, drains at the lowest they may reach for 14 dBm
vsb sgate 0 {vb:.6f}
vsd sdrain 0 {knee:.6f}
{stacks}

* CG alone, its source at the floor
vcgg cgg 0 {vcas:.6f}
vcgd cgd 0 {knee:.6f}
vcgs cgs 0 {MID_FLOOR}
{cg_lines("cgd", "cgg", "cgs", "xcg")}

.control
dc vsb {vb:.6f} {THIN_RATING} 1m
wrdata swing.txt {saved}
alter vsb = {THIN_RATING}
dc vsd 0 {supply(corner)} 2m
wrdata knee.txt {saved}
dc vcgg {vcas:.6f} {THICK_RATING} 1m
wrdata cg_gate.txt i(vcgd)
meas dc gate_peak find v(cgg) when i(vcgd)=-{peak_ma:.6f}m
set gate = "$&gate_peak"
echo "cg_gate_peak = $gate"
alter vcgg = $gate
op
let fug_peak = @n.xcg01.nsg13_hv_nmos[fug]
echo "cg_fug_peak = $&fug_peak"
.endc
.end
"""


def peak_figures(folder, log, vb, vcas, ratios, swing_p1db, peak_ma):
    count, sizes = cascode(MAIN)
    width = count * microns(sizes, "w")
    values = echoed(log, ["cg_gate_peak", "cg_fug_peak"])
    figures = {"cg_density_peak_ua_um": 1e3 * peak_ma / width,
               "cg_gate_over_vcas_peak_v": values["cg_gate_peak"] - vcas,
               "cg_ft_peak_ghz": 1e-9 * values["cg_fug_peak"]}
    tags = list(ratios)
    columns = [name for tag in tags for name in (f"i_{tag}", f"mid_{tag}")]
    sweep = measure.read_wrdata(folder / "swing.txt", columns)
    knee = measure.read_wrdata(folder / "knee.txt", columns)
    swing = sweep["x"] - vb
    for tag in tags:
        current, mid = 1e3 * sweep[f"i_{tag}"], sweep[f"mid_{tag}"]
        floor = last_above(swing, mid, MID_FLOOR)
        figures[f"stack_floor_{tag}_ma"] = math.nan if floor is None else float(np.interp(floor, swing, current))
        figures[f"stack_floor_swing_{tag}_v"] = math.nan if floor is None else floor
        figures[f"stack_p1db_{tag}_ma"] = float(np.interp(swing_p1db, swing, current))
        figures[f"stack_mid_p1db_{tag}_v"] = float(np.interp(swing_p1db, swing, mid))
        figures[f"stack_rated_{tag}_ma"] = float(current[-1])
        figures[f"stack_mid_rated_{tag}_v"] = float(mid[-1])
        drain = first_crossing(knee["x"], 1e3 * knee[f"i_{tag}"], peak_ma)
        figures[f"knee_{tag}_v"] = math.nan if drain is None else drain
        figures[f"knee_mid_{tag}_v"] = (math.nan if drain is None else
                                        float(np.interp(drain, knee["x"], knee[f"mid_{tag}"])))
    return figures


# Driver alone into the main gates

def load_lines(side, impedance):
    """A series R and C (or L) that has the measured gate impedance at the drive frequency."""
    omega = 2 * math.pi * FREQUENCY
    if impedance.real <= 0:
        raise PowerError(f"the measured gate impedance {impedance:.2f} ohm is not passive")
    lines = [f"rgate_{side} gate_{side} gmid_{side} {impedance.real:.6g}"]
    if impedance.imag < 0:
        lines.append(f"cgate_{side} gmid_{side} 0 {-1 / (omega * impedance.imag):.6g}")
    else:
        lines.append(f"lgate_{side} gmid_{side} 0 {impedance.imag / omega:.6g}")
    return lines


def driver_deck(corner, impedance, vb_driver, vcasd):
    side_um = c1_side_um()
    low = 2 * math.sqrt(2 * LOAD * 1e-3 * 10 ** (DRIVER_LOW_DBM / 10))
    span = (DRIVER_HIGH_DBM - DRIVER_LOW_DBM) / 20
    lines = ["* Kotix driver alone into a model of the main gates", header(corner), f".include {DRIVER}",
             "vvdd vdd 0 {vdd}", f"vvcasd vcasd 0 {vcasd:.6f}", f"vvbd vbd 0 {vb_driver:.6f}",
             f"benv env 0 v='{low:.6g}*pow(10, {span:g}*min(max((time - {HOLD})/{RAMP}, 0), 1))'",
             f"brf rf_src 0 v='v(env)*sin(2*3.141592654*{FREQUENCY:g}*time)'",
             f"rrf rf_src rfin {LOAD}",
             "xpass rfin dg_p dg_n vbd drv_p drv_n tap gate_p gate_n 0 xo_p xo_n tapo 0 0 0 0 kotix_passives",
             "xwires dg_p dg_n drv_p drv_n gate_p gate_n xo_p xo_n tap tapo vdd rfin 0 0 kotix_wires",
             "xdriver dg_p dg_n drv_p drv_n vcasd 0 kotix_driver"]
    for side in "pn":
        lines += [f"xc1_{side} c1_{side} drv_{side} cap_cmim w={side_um:g}u l={side_um:g}u",
                  f"vc1_{side} c1_{side} gate_{side} 0", *load_lines(side, impedance)]
    lines += [OPTIONS, f".tran {STEP:g} {HOLD + RAMP:g} 0 {STEP:g}", ".control", "run",
              "write driver.raw v(rf_src) v(gate_p) v(gate_n) i(vc1_p) i(vc1_n) i(vvdd)", ".endc", ".end", ""]
    return "\n".join(lines)


def driver_figures(folder):
    windows = Windows(folder / "driver.raw")
    source = windows.phasor("rf_src")
    delivered = sum(power(windows.phasor(f"gate_{side}"), windows.phasor(f"i(vc1_{side})")) for side in "pn")
    available = np.abs(source) ** 2 / (8 * LOAD)
    ramp = (windows.centres > HOLD + WINDOW_CYCLES / FREQUENCY) & (windows.centres < HOLD + RAMP)
    pin = 10 * np.log10(available / 1e-3)
    pout = 10 * np.log10(np.maximum(delivered, 1e-30) / 1e-3)
    p1db, _, gain = measure.p1db(pin[ramp], pout[ramp])
    return {"driver_p1db_mw": 10 ** (p1db / 10), "driver_gain_db": gain,
            "driver_saturated_mw": float(10 ** (pout[ramp].max() / 10))}


# Driver and main stage together

def chain_deck(corner, vb_driver, vb_main, vcas, vcasd):
    low = 2 * math.sqrt(2 * LOAD * 1e-3 * 10 ** (CHAIN_LOW_DBM / 10))
    span = (CHAIN_HIGH_DBM - CHAIN_LOW_DBM) / 20
    saved = ["v(rf_src)", "v(rfout)", "i(vvdd)", "v(mainp)", "v(mainn)", "i(v.xcore.vc1_p)", "i(v.xcore.vc1_n)",
             "v(outp)", "v(xcore.xmain.mid_p)", "v(drv_inp)", "v(drvp)", "v(xcore.xdriver.mid_p)"]
    lines = ["* Kotix driver and main stage from 50 ohm to 50 ohm on ideal bias", header(corner),
             f".include {DRIVER}", f".include {MAIN}", core_subckt(),
             "vvdd vdd 0 {vdd}", f"vvcas vcas 0 {vcas:.6f}", f"vvcasd vcasd 0 {vcasd:.6f}",
             f"vvbd vb_drv 0 {vb_driver:.6f}", f"vvbm vb_main 0 {vb_main:.6f}",
             f"benv env 0 v='{low:.6g}*pow(10, {span:g}*min(max((time - {HOLD})/{RAMP}, 0), 1))'",
             f"brf rf_src 0 v='v(env)*sin(2*3.141592654*{FREQUENCY:g}*time)'",
             f"rrf rf_src rfin {LOAD}",
             "xpass rfin drv_inp drv_inn vb_drv drvp drvn tap_drv mainp mainn vb_main outp outn tap_out rfout 0 0 0 "
             "kotix_passives",
             "xcore drv_inp drv_inn drvp drvn mainp mainn outp outn vcasd vcas cgs_p cgs_n 0 kotix_core_probed",
             "xwires drv_inp drv_inn drvp drvn mainp mainn outp outn tap_drv tap_out vdd rfin rfout 0 kotix_wires",
             f"rload rfout 0 {LOAD}",
             OPTIONS, f".tran {STEP:g} {HOLD + RAMP:g} 0 {STEP:g}", ".control", "run",
             f"write chain.raw {' '.join(saved)}", ".endc", ".end", ""]
    return "\n".join(lines)


def chain_figures(folder, vdd):
    windows = Windows(folder / "chain.raw")
    source = windows.phasor("rf_src")
    available = np.abs(source) ** 2 / (8 * LOAD)
    out_w = np.abs(windows.phasor("rfout")) ** 2 / (2 * LOAD)
    gate_w = sum(power(windows.phasor(f"main{side}"), windows.phasor(f"i(v.xcore.vc1_{side})")) for side in "pn")
    supply_w = -vdd * windows.mean("i(vvdd)")
    ramp = (windows.centres > HOLD + WINDOW_CYCLES / FREQUENCY) & (windows.centres < HOLD + RAMP)
    pin = 10 * np.log10(available / 1e-3)
    pout = 10 * np.log10(np.maximum(out_w, 1e-30) / 1e-3)
    pgate = 10 * np.log10(np.maximum(gate_w, 1e-30) / 1e-3)
    p1db, p1db_in, gain = measure.p1db(pin[ramp], pout[ramp])
    moment = float(np.interp(p1db_in, pin[ramp], windows.centres[ramp]))
    first = np.nonzero(ramp)[0][:5]
    driver_gain = pgate - pin
    main_gain = pout - pgate

    def value(array):
        return float(np.interp(moment, windows.centres, array))

    gate_swing = np.abs(windows.phasor("mainp"))
    mid = windows.vector("xcore.xmain.mid_p")
    drain = windows.vector("outp")
    gate = windows.vector("mainp")
    _, drain_low = windows.extremes(drain)
    gate_peak, _ = windows.extremes(gate)
    cg_vds, _ = windows.extremes(drain - mid)
    driver_drain = windows.vector("drvp")
    driver_mid = windows.vector("xcore.xdriver.mid_p")
    driver_vds, _ = windows.extremes(driver_drain - driver_mid)
    # each CS's current peaks with its gate
    mid_at_peak = mid[windows.peaks(gate)]
    driver_mid_at_peak = driver_mid[windows.peaks(windows.vector("drv_inp"))]
    return {
        "chain_gain_db": gain,
        "chain_p1db_dbm": p1db,
        "chain_p1db_in_dbm": p1db_in,
        "chain_pae_p1db_pct": measure.pae_percent(1e-3 * 10 ** (p1db / 10), 1e-3 * 10 ** (p1db_in / 10),
                                                  value(supply_w)),
        "chain_supply_rest_ma": float(np.mean(-windows.mean("i(vvdd)")[first])) * 1e3,
        "chain_gate_p1db_mw": 1e3 * value(gate_w),
        "chain_driver_compression_db": float(np.mean(driver_gain[first])) - value(driver_gain),
        "chain_main_compression_db": float(np.mean(main_gain[first])) - value(main_gain),
        "chain_gate_swing_p1db_v": value(gate_swing),
        "chain_cs_vgs_peak_v": value(gate_peak),
        "chain_mid_at_peak_v": value(mid_at_peak),
        "chain_drain_low_v": value(drain_low),
        "chain_cg_vds_peak_v": value(cg_vds),
        "chain_driver_mid_at_peak_v": value(driver_mid_at_peak),
        "chain_driver_vds_peak_v": value(driver_vds),
        "chain_pmax_dbm": float(pout[ramp].max()),
    }


# One corner

def corner_study(runner, corner):
    vdd = supply(corner)
    figures = {}

    _, log = runner.run(bias_deck(corner), corner, "bias")
    figures.update(bias_figures(log))
    vb, vcas, vcasd = figures["bias_vb_main"], figures["bias_vcas"], figures["bias_vcasd"]
    folder, log = runner.run(cascode_deck(corner, vcas, vcasd, figures["main_rest_ma"]), corner, "cascode")
    figures.update(cascode_figures(folder, log, vcas, figures["main_rest_ma"]))
    folder, _ = runner.run(transformer_deck(corner), corner, "transformer")
    figures.update(transformer_figures(folder, vdd))
    vb_driver = figures["driver_vb"]

    def stage(case):
        folder, _ = runner.run(stage_deck(corner, case, vb, vcas), corner, f"stage_{case.name}")
        return stage_figures(stage_curves(folder, case, vdd), vcas)

    def chain():
        folder, _ = runner.run(chain_deck(corner, vb_driver, vb, vcas, vcasd), corner, "chain")
        return chain_figures(folder, vdd)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CASES) + 1) as pool:
        chain_job = pool.submit(chain)
        stage_jobs = {case.name: pool.submit(stage, case) for case in CASES}
        stages = {name: job.result() for name, job in stage_jobs.items()}
        design, impedance = stages[DESIGN.name]

        # what the driver gives into the design's gates as they are at 14 dBm, or at the largest output
        def driver():
            folder, _ = runner.run(driver_deck(corner, impedance, vb_driver, vcasd), corner, "driver")
            return driver_figures(folder)

        def peak():
            ratios = {"follow": 1.0, "tie": design["cgg_over_csg_p1db"]}
            folder, log = runner.run(peak_deck(corner, vb, vcas, ratios, figures["need_knee_v"],
                                               figures["need_peak_ma"]), corner, "peak")
            return peak_figures(folder, log, vb, vcas, ratios, design["cs_gate_swing_p1db_v"], figures["need_peak_ma"])

        def settled():
            envelope = step_envelope(STAGE_LOW_V, design["p1db_source_v"])
            folder, _ = runner.run(stage_deck(corner, DESIGN, vb, vcas, envelope, CW_END), corner, "cw_design")
            return compression_check(stage_curves(folder, DESIGN, vdd))

        def tight():
            folder, _ = runner.run(stage_deck(corner, DESIGN, vb, vcas, options=TIGHT_OPTIONS, step=TIGHT_STEP),
                                   corner, "tight_design")
            values, _ = stage_figures(stage_curves(folder, DESIGN, vdd), vcas)
            return {"tight_p1db_dbm": values["p1db_dbm"], "tight_gain_v_db": values["gain_v_db"],
                    "tight_p1db_change_db": values["p1db_dbm"] - design["p1db_dbm"]}

        driver_job, peak_job, cw_job = pool.submit(driver), pool.submit(peak), pool.submit(settled)
        tight_job = pool.submit(tight) if corner == TIGHT_CORNER else None
        for name, (values, _) in stages.items():
            figures.update({f"{name}.{key}": value for key, value in values.items()})
        figures.update(driver_job.result())
        figures.update(peak_job.result())
        figures.update(chain_job.result())
        figures.update(cw_job.result())
        if tight_job:
            figures.update(tight_job.result())

    figures["rated_swing_v"] = THIN_RATING - vb
    figures["cs_vgs_ratio_p1db"] = figures["design.cs_vgs_peak_p1db_v"] / THIN_RATING
    figures["cg_vds_ratio_p1db"] = figures["design.cg_vds_peak_p1db_v"] / THICK_RATING
    figures["cs_vds_ratio_p1db"] = figures["design.cs_vds_peak_p1db_v"] / THIN_RATING
    figures["chain_cs_vgs_ratio"] = figures["chain_cs_vgs_peak_v"] / THIN_RATING
    figures["chain_cg_vds_ratio"] = figures["chain_cg_vds_peak_v"] / THICK_RATING
    need = figures["design.drive_14dbm_mw"]
    figures["drive_margin_db"] = (10 * math.log10(figures["driver_p1db_mw"] / need)
                                  if math.isfinite(need) and need > 0 else math.nan)
    return figures


# Chain on the sign-off ramps

def gain_at_outputs(output_dbm, change_db, levels):
    """Gain change where the output first reaches each level, nan where it never does."""
    found = {}
    for level in levels:
        change = measure.first_crossing(change_db, output_dbm, level)
        found[level] = math.nan if change is None else change
    return found


def compression_point(input_dbm, output_dbm, reference_db, drop_db):
    """Output and input (dBm) where the gain first falls drop_db below reference_db; None if it never does."""
    pin, pout = np.asarray(input_dbm, dtype=float), np.asarray(output_dbm, dtype=float)
    sound = pin.shape == pout.shape and pin.size > 0 and np.all(np.isfinite(pout - pin)) and math.isfinite(reference_db)
    if sound and np.max(reference_db - (pout - pin)) < drop_db:
        return None
    # p1db reads 1 dB below the reference it is given
    output, input_point, _ = measure.p1db(pin, pout, reference_gain_db=reference_db + 1 - drop_db)
    return output, input_point


def chain_split(centres, taps, hold, settled, moment):
    """Change in dB of the gain between each pair of consecutive taps at moment, from its value in the settled windows.

    The taps are phasors along the chain, source first and output last; hold marks the windows from the drive's
    start to the end of the low hold.
    """
    centres = np.asarray(centres, dtype=float)
    if len(taps) < 2:
        raise measure.MeasureError("a chain needs two taps at least")
    for tap in taps:
        if np.shape(tap) != centres.shape or not np.all(np.isfinite(tap)):
            raise measure.MeasureError("each tap needs one finite phasor for each window")
    count = int(np.sum(settled))
    if count < 1 or np.any(settled & ~hold):
        raise measure.MeasureError("the settled windows must lie in the hold")

    # Each tap is read where it answers the input that the output answers at moment, so that the
    # envelope's slope over the chain's delay does not show as compression.
    delays = [measure.envelope_delay(centres[hold], taps[0][hold], tap[hold], count) for tap in taps]
    instant = moment - delays[-1]
    changes = []
    for tap, delay in zip(taps, delays):
        if not centres[0] <= instant + delay <= centres[-1]:
            raise measure.MeasureError(f"{instant + delay:.4g} s is outside the windows")
        level = 20 * np.log10(np.maximum(np.abs(tap), 1e-30))
        changes.append(float(np.interp(instant + delay, centres, level)) - float(np.mean(level[settled])))
    return [later - earlier for earlier, later in zip(changes, changes[1:])]


def ramp_chain(folder, frequency):
    """Gain change, largest output, compression points and the split along the chain, from one ramp run."""
    if not folder.is_dir():
        raise PowerError(f"{folder} is missing")
    plan = measure.read_printed(folder / "timing.txt", ramp_post.TIMING)
    if abs(plan["fc"] - frequency) > 1e6:
        raise PowerError(f"{folder} ran at {plan['fc'] / 1e9:g} GHz, not at {frequency / 1e9:g} GHz")
    printed = measure.read_printed(folder / "post.log", ["gain_ss_db", "p1db_dbm"])
    netlist = "extracted core" if EXTRACTED_MARK in read(folder / "cells.spice").splitlines() else "schematic"

    raw = folder / "ramp.raw"
    vectors = measure.read_raw(raw)
    missing = [name for name in ["time", *(node for tap in TAPS for node in tap)] if name not in vectors]
    if missing:
        raise PowerError(f"{raw} lacks {', '.join(missing)}")
    # Copy the vectors out: the raw file's columns are strided views, slow to interpolate, that hold the
    # whole file in memory.
    time = np.array(vectors["time"])
    waves = [vectors[tap[0]] - vectors[tap[1]] if len(tap) == 2 else np.array(vectors[tap[0]]) for tap in TAPS]
    del vectors

    ramp = measure.RampWindows(time, waves[0], waves[-1], plan["fc"], plan["t_low"], ramp_post.WINDOW_CYCLES,
                               ramp_post.SETTLED, ramp_post.LOAD)
    top = plan["t_low"] + plan["t_up"]
    up = ramp.between(plan["t_low"], top)
    pin, pout = ramp.pin[up], ramp.pout[up]
    change = pout - pin - ramp.reference_db
    figures = {"reference_db": ramp.reference_db, "netlist": netlist}
    figures.update({f"change_{level:g}_db": value for level, value in
                    gain_at_outputs(pout, change, RAMP_LEVELS_DBM).items()})

    # The kick in the high hold lifts a few windows' output by half a dB at tt, so the hold counts until it.
    end = top + (plan["t_kick"] if plan["i_kick"] else plan["t_high"])
    held = (ramp.lag > plan["t_low"]) & (ramp.centres + ramp.period / 2 <= end)
    figures["saturated_dbm"] = float(ramp.pout[held].max())

    half = compression_point(pin, pout, ramp.reference_db, 0.5)
    figures["half_db_dbm"] = math.nan if half is None else half[0]
    point = compression_point(pin, pout, ramp.reference_db, 1.0)
    if point is None:
        figures["p1db_dbm"] = math.nan
        figures.update({f"split_{index}_db": math.nan for index in range(len(STAGES))})
    else:
        figures["p1db_dbm"] = point[0]
        moment = float(np.interp(point[1], pin, ramp.centres[up]))
        inner = [measure.cycle_phasors(time, wave, plan["fc"], ramp_post.WINDOW_CYCLES)[1] for wave in waves[1:-1]]
        hold = ramp.centres + ramp.period / 2 <= plan["t_low"]
        settled = hold & (ramp.centres > plan["t_low"] - ramp_post.SETTLED)
        split = chain_split(ramp.centres, [ramp.source, *inner, ramp.output], hold, settled, moment)
        figures.update({f"split_{index}_db": value for index, value in enumerate(split)})

    for name, key in (("gain_ss_db", "reference_db"), ("p1db_dbm", "p1db_dbm")):
        if not abs(figures[key] - printed[name]) <= AGREEMENT_DB:
            raise PowerError(f"{folder}: {key} {figures[key]:.3f} here, {name} {printed[name]:.3f} in post.log")
    shown = pout >= CHAIN_PLOT_FROM_DBM
    figures["curve"] = (pout[shown], change[shown])
    return figures


def run_commit(ramps):
    """The commit whose files the sign-off run of these ramps read."""
    path = ramps.parent.parent / "report.json"
    try:
        inputs = json.loads(path.read_text())["inputs"]
    except OSError:
        raise PowerError(f"{path} is missing, so the run's commit is unknown") from None
    except (ValueError, KeyError, TypeError):
        raise PowerError(f"{path} lists no inputs") from None
    try:
        return kit.run_commit(inputs)
    except kit.ProvenanceError as error:
        raise PowerError(f"{path}: {error}") from None


def chain_study(ramps):
    if not ramps.is_dir():
        raise PowerError(f"{ramps} is missing: no sign-off ramp runs there (run signoff, or name a run with --ramps)")
    folders = {(corner, frequency): ramps / f"{corner}{suffix}" for suffix, frequency in RAMP_RUNS
               for corner in CORNERS}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    if missing:
        raise PowerError(f"no ramp run in {', '.join(missing)}")
    commit = run_commit(ramps)

    def one(key):
        try:
            return ramp_chain(folders[key], key[1])
        except measure.MeasureError as error:
            raise PowerError(f"{folders[key]}: {error}") from None

    # two at once, since each holds a raw file of some 600 MB while it is read
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(folders, pool.map(one, folders)))
    return results, commit


# Report

ROWS = [
    ("VCASD from the bias block (V)", "bias_vcasd", ".3f"),
    ("VCAS from the bias block (V)", "bias_vcas", ".3f"),
    ("VB_MAIN from the bias block (V)", "bias_vb_main", ".3f"),
    ("main stack's rest current a side on VB_MAIN and VCAS (mA)", "main_rest_ma", ".2f"),
    ("main CS drain at rest (V)", "main_mid_rest", ".3f"),
    ("main CS VDSAT at its rest current (V)", "cs_vdsat", ".3f"),
    ("driver CS gate for 8 mA (V)", "driver_vb", ".3f"),
    ("driver CS drain at rest (V)", "driver_mid_rest", ".3f"),
    ("CG density at rest (uA/um)", "cg_density_rest_ua_um", ".2f"),
    ("CG VGS at rest, gate at VCAS (V)", "cg_vgs_rest_v", ".3f"),
    ("CG fT at rest (GHz)", "cg_ft_rest_ghz", ".2f"),
    ("CG gm/ID at rest (1/V)", "cg_gm_over_id_rest", ".1f"),
    ("CG current gain at 1.95 GHz, drawn", "cg_gain_1950_split", ".3f"),
    ("CG current gain at 1.95 GHz, one device", "cg_gain_1950_single", ".3f"),
    ("CG current gain -3 dB, drawn (GHz)", "cg_f3db_split_ghz", ".2f"),
    ("CG current gain -3 dB, one device (GHz)", "cg_f3db_single_ghz", ".2f"),
    ("CG gate R at 1.95 GHz, drawn (ohm)", "gate_r_split_ohm", ".2f"),
    ("CG gate X at 1.95 GHz, drawn (ohm)", "gate_x_split_ohm", ".2f"),
    ("CG gate R at 1.95 GHz, one device (ohm)", "gate_r_single_ohm", ".2f"),
    ("CS gate R at 1.95 GHz (ohm)", "gate_r_cs_ohm", ".2f"),
    ("CS gate X at 1.95 GHz (ohm)", "gate_x_cs_ohm", ".2f"),
    ("drains' power for 14 dBm (mW)", "need_drain_mw", ".1f"),
    ("drain swing a side for 14 dBm (V)", "need_swing_side_v", ".3f"),
    ("lowest drain for 14 dBm (V)", "need_knee_v", ".3f"),
    ("class-B peak a side for 14 dBm (mA)", "need_peak_ma", ".1f"),
    ("CS gate swing to its rating (V)", "rated_swing_v", ".3f"),
    ("CG density at the class-B peak (uA/um)", "cg_density_peak_ua_um", ".2f"),
    ("CG gate over VCAS for it, source 0.1 V (V)", "cg_gate_over_vcas_peak_v", ".3f"),
    ("CG fT there (GHz)", "cg_ft_peak_ghz", ".2f"),
    ("stack, CG gate + CS gate swing, swing at P1dB (mA)", "stack_p1db_follow_ma", ".1f"),
    ("its CS drain (V)", "stack_mid_p1db_follow_v", ".3f"),
    ("stack, CG gate + CS gate swing, CS gate at 1.65 V (mA)", "stack_rated_follow_ma", ".1f"),
    ("its CS drain (V)", "stack_mid_rated_follow_v", ".3f"),
    ("stack, CG gate + CS gate swing, most with the CS drain >= 0.1 V (mA)", "stack_floor_follow_ma", ".1f"),
    ("CS gate swing where its drain reaches 0.1 V (V)", "stack_floor_swing_follow_v", ".3f"),
    ("knee for the class-B peak, CG gate + CS gate swing, CS gate at 1.65 V (V)", "knee_follow_v", ".3f"),
    ("stack, CG gate + tie ratio x swing, swing at P1dB (mA)", "stack_p1db_tie_ma", ".1f"),
    ("its CS drain (V)", "stack_mid_p1db_tie_v", ".3f"),
    ("stack, CG gate + tie ratio x swing, CS gate at 1.65 V (mA)", "stack_rated_tie_ma", ".1f"),
    ("its CS drain (V)", "stack_mid_rated_tie_v", ".3f"),
    ("stack, CG gate + tie ratio x swing, most with the CS drain >= 0.1 V (mA)", "stack_floor_tie_ma", ".1f"),
    ("CS gate swing where its drain reaches 0.1 V (V)", "stack_floor_swing_tie_v", ".3f"),
    ("knee for the class-B peak, CG gate + tie ratio x swing, CS gate at 1.65 V (V)", "knee_tie_v", ".3f"),
]
STAGE_ROWS = [
    ("voltage gain, CS gates to RFOUT (dB)", "gain_v_db", ".2f"),
    ("P1dB at RFOUT (dBm)", "p1db_dbm", ".2f"),
    ("P1dB at the drains (dBm)", "p1db_drain_dbm", ".2f"),
    ("largest output (dBm)", "pmax_dbm", ".2f"),
    ("PAE at P1dB (%)", "pae_p1db_pct", ".1f"),
    ("drive at P1dB (mW)", "drive_p1db_mw", ".2f"),
    ("CS gate swing at P1dB (V)", "cs_gate_swing_p1db_v", ".3f"),
    ("CG gate swing over CS gate swing at P1dB", "cgg_over_csg_p1db", ".2f"),
    ("CS drain swing over drain swing at P1dB", "mid_over_drain_p1db", ".2f"),
    ("CS drain at the current peak at P1dB (V)", "mid_at_peak_p1db_v", ".3f"),
    ("CG gate over VCAS at the current peak at P1dB (V)", "cgg_over_vcas_p1db_v", ".3f"),
    ("drain at P1dB, lowest (V)", "drain_low_p1db_v", ".3f"),
    ("drain current peak at P1dB (mA)", "drain_peak_p1db_ma", ".1f"),
    ("CS gate-source peak at P1dB (V)", "cs_vgs_peak_p1db_v", ".3f"),
    ("CS drain-source peak at P1dB (V)", "cs_vds_peak_p1db_v", ".3f"),
    ("CG drain-source peak at P1dB (V)", "cg_vds_peak_p1db_v", ".3f"),
    ("CG drain-gate peak at P1dB (V)", "cg_vgd_peak_p1db_v", ".3f"),
    ("compression at 14 dBm (dB)", "compression_14dbm_db", ".2f"),
    ("drive at 14 dBm (mW)", "drive_14dbm_mw", ".2f"),
    ("into the CS gates at 14 dBm (mW)", "drive_cs_14dbm_mw", ".2f"),
    ("into the CG gates at 14 dBm (mW)", "drive_cg_14dbm_mw", ".2f"),
    ("power gain at 14 dBm (dB)", "power_gain_14dbm_db", ".1f"),
    ("CS gate swing at 14 dBm (V)", "cs_gate_swing_14dbm_v", ".3f"),
    ("drain current peak at 14 dBm (mA)", "drain_peak_14dbm_ma", ".1f"),
    ("drain at 14 dBm, lowest (V)", "drain_low_14dbm_v", ".3f"),
    ("CS drain at the current peak at 14 dBm (V)", "mid_at_peak_14dbm_v", ".3f"),
    ("CG gate over VCAS at the current peak at 14 dBm (V)", "cgg_over_vcas_14dbm_v", ".3f"),
    ("CG gate swing over CS gate swing at 14 dBm", "cgg_over_csg_14dbm", ".2f"),
    ("CS gate-source peak at 14 dBm (V)", "cs_vgs_peak_14dbm_v", ".3f"),
    ("CG drain-source peak at 14 dBm (V)", "cg_vds_peak_14dbm_v", ".3f"),
    ("gates as the driver's load, R (ohm)", "gate_r_ohm", ".2f"),
    ("gates as the driver's load, X (ohm)", "gate_x_ohm", ".2f"),
]
ROWS += [(f"{case.name}: {label}", f"{case.name}.{key}", form) for case in CASES for label, key, form in STAGE_ROWS]
ROWS += [
    ("CS gate-source at the design's P1dB over 1.65 V", "cs_vgs_ratio_p1db", ".2f"),
    ("CS drain-source at the design's P1dB over 1.65 V", "cs_vds_ratio_p1db", ".2f"),
    ("CG drain-source at the design's P1dB over 3.3 V", "cg_vds_ratio_p1db", ".2f"),
    ("design: stepped CW compression at the ramp's P1dB (dB)", "cw_compression_db", ".2f"),
    ("design: stepped CW gain drift over its last 60 ns (dB)", "cw_drift_db", ".3f"),
    ("design: P1dB with trap, reltol 1e-5, 5 ps (dBm)", "tight_p1db_dbm", ".2f"),
    ("design: its change from the ramp's P1dB (dB)", "tight_p1db_change_db", ".2f"),
    ("driver into the design's gates, at its P1dB (mW)", "driver_p1db_mw", ".2f"),
    ("driver into the design's gates, saturated (mW)", "driver_saturated_mw", ".2f"),
    ("driver's power gain into them (dB)", "driver_gain_db", ".1f"),
    ("driver at its P1dB over the design's drive at 14 dBm (dB)", "drive_margin_db", ".1f"),
    ("chain: gain (dB)", "chain_gain_db", ".2f"),
    ("chain: P1dB at RFOUT (dBm)", "chain_p1db_dbm", ".2f"),
    ("chain: largest output (dBm)", "chain_pmax_dbm", ".2f"),
    ("chain: PAE at P1dB (%)", "chain_pae_p1db_pct", ".1f"),
    ("chain: supply current at rest (mA)", "chain_supply_rest_ma", ".1f"),
    ("chain: into the main gates at P1dB (mW)", "chain_gate_p1db_mw", ".2f"),
    ("chain: driver's compression at P1dB (dB)", "chain_driver_compression_db", ".2f"),
    ("chain: main stage's compression at P1dB (dB)", "chain_main_compression_db", ".2f"),
    ("chain: main gate swing at P1dB (V)", "chain_gate_swing_p1db_v", ".3f"),
    ("chain: main CS gate-source peak at P1dB (V)", "chain_cs_vgs_peak_v", ".3f"),
    ("chain: main CS drain at its gate's peak at P1dB (V)", "chain_mid_at_peak_v", ".3f"),
    ("chain: main drain at P1dB, lowest (V)", "chain_drain_low_v", ".3f"),
    ("chain: main CG drain-source peak at P1dB (V)", "chain_cg_vds_peak_v", ".3f"),
    ("chain: driver CS drain at its gate's peak at P1dB (V)", "chain_driver_mid_at_peak_v", ".3f"),
    ("chain: driver CG drain-source peak at P1dB (V)", "chain_driver_vds_peak_v", ".3f"),
    ("chain: main CS gate-source over 1.65 V", "chain_cs_vgs_ratio", ".2f"),
    ("chain: main CG drain-source over 3.3 V", "chain_cg_vds_ratio", ".2f"),
]
ROWS += [(f"transformer loss at {f / 1e9:g} GHz (dB)", f"xfmr_loss_{f / 1e6:.0f}_db", ".2f") for f in BAND]
ROWS += [(f"drains see at {f / 1e9:g} GHz, R parallel (ohm)", f"xfmr_rpar_{f / 1e6:.0f}_ohm", ".1f") for f in BAND]
ROWS += [(f"drains see at {f / 1e9:g} GHz, X parallel (ohm)", f"xfmr_xpar_{f / 1e6:.0f}_ohm", ".1f") for f in BAND]
CHAIN_ROWS = [("reference gain, low hold (dB)", "reference_db", ".2f")]
CHAIN_ROWS += [(f"gain change at {level:g} dBm out (dB)", f"change_{level:g}_db", ".2f") for level in RAMP_LEVELS_DBM]
CHAIN_ROWS += [
    ("largest output, up-ramp and high hold (dBm)", "saturated_dbm", ".2f"),
    ("P1dB at RFOUT (dBm)", "p1db_dbm", ".2f"),
    ("output at 0.5 dB compression (dBm)", "half_db_dbm", ".2f"),
]
CHAIN_ROWS += [(f"{stage}, change at P1dB (dB)", f"split_{index}_db", ".2f") for index, stage in enumerate(STAGES)]


def text(value, form):
    if isinstance(value, str):
        return value
    if value is None:
        return "not run"
    if isinstance(value, float) and math.isnan(value):
        return "none"
    return f"{value:{form}}"


def tree_commit():
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        return "unknown commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuit", "kotix", "scripts", "Makefile"],
                             cwd=ROOT, capture_output=True, text=True)
    return commit.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def table(rows, columns, value):
    lines = ["| Figure | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    for label, key, form in rows:
        lines.append(f"| {label} | " + " | ".join(text(value(column, key), form) for column in columns) + " |")
    return lines


def update_results(stage=None, chain=None):
    """Rewrite one part of the results file and keep the other as it was."""
    old = RESULTS.read_text() if RESULTS.is_file() else ""
    old_stage, heading, old_chain = old.partition(CHAIN_HEADING)
    parts = [old_stage if stage is None else stage, heading + old_chain if chain is None else chain]
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text("\n\n".join(part.strip("\n") for part in parts if part.strip()) + "\n")


def write_results(results, date, commit, cpu, wall, count):
    lines = ["# Power limit", "",
             f"Generated by `make power` (scripts/power_limit.py) on {date}, tree at commit {commit}, {count} runs in "
             f"{cpu:.0f} s of CPU and {wall:.0f} s of wall time with {WORKERS} runs at once. Schematic with the "
             "wire-load estimates, no mismatch. Drive, supply and bias come from ideal sources. The bias is the "
             "bias block's own operating point at each corner: VCAS, VCASD, and VB_MAIN on the main CS gates, "
             "where the block's headroom trim sets the main stage's rest current; the driver CS gates are set for "
             "8 mA a side at rest. A value of none means that the run never reached the level.", ""]
    lines += table(ROWS, CORNERS, lambda corner, key: results[corner].get(key))
    lines += ["", "Cases of the main stage:", ""] + [f"- {case.name}: {case.about}" for case in CASES]
    update_results(stage="\n".join(lines))


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def chain_text(results, commit, ramps, date):
    netlists = sorted({found["netlist"] for found in results.values()})
    lines = [CHAIN_HEADING, "",
             f"Read by scripts/power_limit.py on {date} from the ramp runs of the sign-off run in {shown(ramps)}, "
             f"whose tracked inputs are those of {commit}, {' and '.join(netlists)}; not simulated here. Every "
             "figure is from the up-ramp. A gain change is against the reference gain of the low hold, negative "
             "where the chain compresses, and none where the ramp never reaches the level. The largest output "
             "counts the up-ramp and the high hold up to the kick. The split gives the change of each stage's "
             "voltage gain at the P1dB point from its value in the low hold, each node read one envelope delay "
             "after the input that RFOUT answers, so that the four add up to the chain's 1 dB. The plot is "
             f"{CHAIN_FIGURE.relative_to(ROOT)}."]
    for _, frequency in RAMP_RUNS:
        lines += ["", f"### {frequency / 1e9:g} GHz", ""]
        lines += table(CHAIN_ROWS, CORNERS, lambda corner, key: results[(corner, frequency)][key])
    return "\n".join(lines)


def plot_chain(results, footer):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, len(RAMP_RUNS), figsize=(9, 3), dpi=100, sharey=True)
    for axes, (_, frequency) in zip(panels, RAMP_RUNS):
        for corner in CORNERS:
            found = results[(corner, frequency)]
            axes.plot(*found["curve"], color=COLOURS[corner], linewidth=1.1, label=corner)
            if math.isfinite(found["p1db_dbm"]):
                axes.plot(found["p1db_dbm"], -1.0, "o", color=COLOURS[corner], markersize=3.5)
        axes.axhline(-1.0, color="0.6", linewidth=0.6, linestyle="--")
        axes.set_title(f"{frequency / 1e9:g} GHz", fontsize=9)
        axes.set_xlabel("output power (dBm)", fontsize=8)
        axes.grid(True, linewidth=0.4, alpha=0.5)
        axes.tick_params(labelsize=7)
    panels[0].set_ylabel("gain change (dB)", fontsize=8)
    panels[0].set_ylim(bottom=CHAIN_PLOT_FLOOR_DB)
    panels[0].legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, footer, fontsize=5.5, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    CHAIN_FIGURE.parent.mkdir(parents=True, exist_ok=True)
    CHAIN_FIGURE.write_bytes(buffer.getvalue())


def chain_section(ramps, date):
    results, commit = kit.timed("power: chain on the sign-off ramps", chain_study, ramps)
    section = chain_text(results, commit, ramps, date)
    print(f"\n{section}\n")
    plot_chain(results, f"scripts/power_limit.py; sign-off ramps in {shown(ramps)}, {commit}")
    update_results(chain=section)
    print(f"wrote {CHAIN_FIGURE.relative_to(ROOT)} and the chain section of {RESULTS.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="run only these corners")
    parser.add_argument("--ramps", type=Path, default=RAMPS,
                        help="folder of the sign-off ramp runs, one folder a corner and frequency")
    parser.add_argument("--chain-only", action="store_true",
                        help="read the chain on the sign-off ramps alone, without the stage benches")
    arguments = parser.parse_args()
    corners = arguments.corner or CORNERS

    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    failed = []
    try:
        chain_section(arguments.ramps.resolve(), date)
    except (PowerError, measure.MeasureError, OSError) as error:
        failed.append(f"chain on the sign-off ramps: {error}")
    if arguments.chain_only:
        for line in failed:
            print(f"failed: {line}", file=sys.stderr)
        return 1 if failed else 0

    start = time.monotonic()
    commit = tree_commit()
    runner = Runner()
    results = {}
    # at most WORKERS simulations run at once, whatever the number of threads
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        jobs = {corner: pool.submit(corner_study, runner, corner) for corner in corners}
        for corner, job in jobs.items():
            try:
                results[corner] = job.result()
            except (PowerError, kit.SimulationError, measure.MeasureError, OSError) as error:
                failed.append(f"{corner}: {error}")
                results[corner] = {}
    wall = time.monotonic() - start

    print(f"\nmake power on {date}, commit {commit}")
    for corner in corners:
        print(f"\n# {corner}")
        for key, value in results[corner].items():
            print(f"{key} = {text(value, '.4g')}")

    print()
    width = max(len(label) for label, _, _ in ROWS)
    print(f"{'figure':{width}}  " + "  ".join(f"{c:>8}" for c in corners))
    for label, key, form in ROWS:
        print(f"{label:{width}}  " + "  ".join(f"{text(results[c].get(key), form):>8}" for c in corners))
    print(f"\nCPU {runner.cpu:.0f} s in {runner.count} runs, wall {wall:.0f} s, {WORKERS} at once")
    for line in failed:
        print(f"failed: {line}", file=sys.stderr)
    if corners == CORNERS and all(results.values()):
        write_results(results, date, commit, runner.cpu, wall, runner.count)
        print(f"wrote the stage tables of {RESULTS.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
