"""Why the main stage falls short of 14 dBm: cascode, stack, stage, driver and transformer runs at each corner."""

import argparse
import concurrent.futures
import datetime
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
from kotix import kit, measure  # noqa: E402

FOLDER = ROOT / "build" / "power"
RESULTS = ROOT / "results" / "power_limit.md"
PASSIVES = ROOT / "circuit" / "kotix_passives.sp"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
WORKERS = 2

FREQUENCY = 1.95e9
BAND = [1.8e9, 1.95e9, 2.05e9, 2.3e9]
TARGET_DBM = 14.0
LOAD = 50.0

# main stage, one side
CS = "sg13_lv_nmos w=640u l=0.13u ng=64"
CG_WIDTH_UM = 2000.0
CG_FINGERS = 200
# The kit's PSP card gives every sg13_hv_nmos instance 35 ohm of gate resistance
# (RGO), whatever its finger count, so the CG is also run as ten devices.
SPLIT = 10
VCAS = 1.18
REST_MA = 18.0
CLASS_AB_REST_MA = 5.0
CS_GATE_TOP = 1.65
MID_FLOOR = 0.1
# 1.2 times the class-AB peak a side for 14 dBm into 60 to 75 ohm between the drains
PEAK_NEED_MA = 1.2 * 70.0
CG_GATE_STEPS = [0.0, 0.3, 0.5, 0.7, 1.0]
KNEE_BUDGET = 0.5
SHORT_LENGTH_UM = 0.45

# driver, one side
DRIVER_CS = "sg13_lv_nmos w=160u l=0.13u ng=32"
DRIVER_CG_WIDTH_UM = 400.0
DRIVER_CG_FINGERS = 40
DRIVER_REST_MA = 8.0
VCASD = 1.47
L1_NH = 12.2
C1_PF = 0.75
Q_PASSIVE = 10.0
Q_FREQUENCY = 2.05e9

# envelopes
STAGE_SERIES_OHM = 5.0
STAGE_LOW_V, STAGE_HIGH_V = 0.01, 1.2
DRIVER_LOW_DBM, DRIVER_HIGH_DBM = -30.0, 15.0
HOLD = 30e-9
RAMP = 300e-9
STEP = 5e-12
WINDOW_CYCLES = 2
CW_LOW_UNTIL = 120e-9
CW_END = 300e-9
OPTIONS = ".option method=gear reltol=1e-5"

FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")


def hv_nmos(drain, gate, source, name, width_um, fingers, instances, length_um=0.6):
    """Lines of one sg13_hv_nmos of this width, drawn as equal instances."""
    return [f"{name}{index if instances > 1 else ''} {drain} {gate} {source} 0 sg13_hv_nmos "
            f"w={width_um / instances:g}u l={length_um:g}u ng={fingers // instances}" for index in range(instances)]


@dataclass(frozen=True)
class Case:
    name: str
    drive: str          # divider, tie or source
    ratio: float = 1.0  # CG gate swing over CS gate swing, source drive only
    rest_ma: float = REST_MA
    instances: int = 1
    driver_load: str = "tie"
    about: str = ""


CASES = [
    Case("divider", "divider", driver_load="divider", about="2 pF against 6 pF from the CS gate (the design)"),
    Case("tie", "tie", about="CG gate tied 1:1 to the CS gate, DC at VCAS"),
    Case("k0.5", "source", 0.5, about="CG gate on its own source at 0.5 times the CS gate"),
    Case("k1", "source", 1.0, about="CG gate on its own source at 1.0 times the CS gate"),
    Case("k1.7", "source", 1.7, about="CG gate on its own source at 1.7 times the CS gate"),
    Case("k1.7_ab", "source", 1.7, CLASS_AB_REST_MA, about="as k1.7 at 5 mA a side rest"),
    Case("divider_x10", "divider", instances=SPLIT, driver_load="divider", about="as divider, CG as ten devices"),
    Case("tie_x10", "tie", instances=SPLIT, driver_load="tie_x10", about="as tie, CG as ten devices"),
    Case("k1.7_x10", "source", 1.7, instances=SPLIT, driver_load="tie_x10", about="as k1.7, CG as ten devices"),
]


@dataclass(frozen=True)
class DriverRun:
    name: str
    load: str              # the case whose gate network loads the driver
    instances: int = 1     # of the driver's CG
    tune_l2: bool = False  # L2 resonates the gate network instead of the kit value


DRIVER_RUNS = [DriverRun("divider", "divider"), DriverRun("tie", "tie"), DriverRun("tie_x10", "tie_x10", SPLIT),
               DriverRun("tie_x10_l2", "tie_x10", SPLIT, True)]


class PowerError(RuntimeError):
    """A run that printed no usable figure."""


# Runs

class Runner:
    def __init__(self):
        self.cpu = 0.0
        self.count = 0
        self.lock = threading.Lock()

    def run(self, deck, corner, name):
        folder = FOLDER / corner / name
        shutil.rmtree(folder, ignore_errors=True)
        log, cpu = kit.timed(f"power: {name} at {corner}", kit.run, deck, folder, name)
        with self.lock:
            self.cpu += cpu
            self.count += 1
        return folder, log


def echoed(log, names):
    found = {key: value for key, value in FIGURE.findall(log)}
    values = {}
    for name in names:
        if name not in found:
            raise PowerError(f"the run printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise PowerError(f"{name} = {found[name]} is not a number") from None
    return values


def header(corner):
    return kit.corner_header(corner) + f".include {PASSIVES}\n"


def supply(corner):
    return kit.corners()[corner][2]


def cmim_side_um(picofarads):
    """Side of a square cap_cmim: 1.5 fF/um^2 of area and 0.04 fF/um of perimeter."""
    femtofarads = 1e3 * picofarads
    return (-0.16 + math.sqrt(0.16 ** 2 + 4 * 1.5 * femtofarads)) / (2 * 1.5)


# Cascode and stack at DC, cascode current gain

def cg(drain, gate, source, name, instances=1):
    return "\n".join(hv_nmos(drain, gate, source, name, CG_WIDTH_UM, CG_FINGERS, instances))


def gain_bench(tag, instances):
    return f"""v{tag}h {tag}hold 0 0.2
l{tag}h {tag}hold {tag}mid 1
i{tag}c 0 {tag}mid dc 0 ac 1
v{tag}cs {tag}csg 0 0.6
x{tag}cs {tag}mid {tag}csg 0 0 {CS}
v{tag}cg {tag}cgg 0 {VCAS}
v{tag}cd {tag}cd 0 1.8
{cg(f"{tag}cd", f"{tag}cgg", f"{tag}mid", f"x{tag}cg", instances)}"""


def gate_probe(tag, instances):
    return f"""v{tag}g {tag}g 0 {VCAS} ac 1
v{tag}d {tag}d 0 1.8
v{tag}s {tag}s 0 0.2
{cg(f"{tag}d", f"{tag}g", f"{tag}s", f"x{tag}", instances)}"""


def dc_deck(corner):
    vdd = supply(corner)
    cg_steps = "\n".join(
        f"alter vsg = {VCAS + step:.3f}\ndc vsd 0 1.8 2m\nwrdata knee_{index}.txt i(vsd) v(smid)"
        for index, step in enumerate(CG_GATE_STEPS))
    return f"""* Kotix main side at DC: CS, CG, stack, CG current gain
{header(corner)}
* CS alone
vcsg csg 0 0.6
vcsd csd 0 0.2
xcs csd csg 0 0 {CS}

* CG alone
vcgg cgg 0 {VCAS}
vcgd cgd 0 1.8
vcgs cgs 0 0.2
{cg("cgd", "cgg", "cgs", "xcg")}

* the same CG at the kit's shortest hv length, rated only to 1.65 V
vcgsd cgsd 0 1.8
vcgss cgss 0 0.2
{hv_nmos("cgsd", "cgg", "cgss", "xcgs", CG_WIDTH_UM, CG_FINGERS, 1, SHORT_LENGTH_UM)[0]}

* stack
vsb sgate 0 0.6
vsg scgg 0 {VCAS}
vsd sdrain 0 1.8
{cg("sdrain", "scgg", "smid", "xscg")}
xscs smid sgate 0 0 {CS}

* CG driven at its source; the inductor holds the shared node at DC only
{gain_bench("a", 1)}
{gain_bench("b", SPLIT)}

* CG gate impedance, one device and ten
{gate_probe("z", 1)}
{gate_probe("y", SPLIT)}

.control
dc vcsg 0.3 1.3 0.5m
meas dc vgs_first find v(csg) when i(vcsd)=-{REST_MA}m
alter vcsg = vgs_first
op
let vdsat_first = @n.xcs.nsg13_lv_nmos[vdss]
set vdsat = "$&vdsat_first"
alter vcsd = $vdsat
dc vcsg 0.3 1.3 0.5m
meas dc vgs_rest find v(csg) when i(vcsd)=-{REST_MA}m
set vgs = "$&vgs_rest"
alter vcsg = $vgs
op
let vdsat_rest = @n.xcs.nsg13_lv_nmos[vdss]
set vdsat = "$&vdsat_rest"
echo "cs_vgs = $vgs"
echo "cs_vdsat = $vdsat"

alter vcgs = $vdsat
alter vcgss = $vdsat
op
let cg_ids = @n.xcg.nsg13_hv_nmos[ids]
let cg_fug = @n.xcg.nsg13_hv_nmos[fug]
let short_ids = @n.xcgs.nsg13_hv_nmos[ids]
echo "cg_ids_vdsat = $&cg_ids"
echo "cg_fug_vdsat = $&cg_fug"
echo "cg_short_ids_vdsat = $&short_ids"
alter vcgs = 0.2
op
let cg_ids = @n.xcg.nsg13_hv_nmos[ids]
echo "cg_ids_0p2 = $&cg_ids"

dc vsb 0.3 {CS_GATE_TOP} 1m
wrdata stack_gate.txt i(vsd) v(smid)
alter vsd = {vdd}
dc vsb 0.3 {CS_GATE_TOP} 1m
wrdata stack_gate_vdd.txt i(vsd) v(smid)
alter vsb = {CS_GATE_TOP}
{cg_steps}
alter vcgs = {MID_FLOOR}
alter vcgd = {KNEE_BUDGET}
dc vcgg {VCAS} 3.3 2m
wrdata cg_gate.txt i(vcgd)

alter vah = $vdsat
alter vacs = $vgs
alter vbh = $vdsat
alter vbcs = $vgs
alter vzs = $vdsat
alter vys = $vdsat
ac dec 50 1e7 1e11
wrdata cg_gain.txt i(vacd) i(vbcd)
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
wrdata gate_z.txt i(vzg) i(vyg)
.endc
.end
"""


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


def cascode_figures(folder, log):
    values = echoed(log, ["cs_vgs", "cs_vdsat", "cg_ids_vdsat", "cg_fug_vdsat", "cg_ids_0p2", "cg_short_ids_vdsat"])
    figures = {
        "cs_vdsat_v": values["cs_vdsat"],
        "cg_density_ua_um": 1e6 * values["cg_ids_vdsat"] / CG_WIDTH_UM,
        "cg_density_0p2_ua_um": 1e6 * values["cg_ids_0p2"] / CG_WIDTH_UM,
        "cg_density_short_ua_um": 1e6 * values["cg_short_ids_vdsat"] / CG_WIDTH_UM,
        "cg_fug_ghz": 1e-9 * values["cg_fug_vdsat"],
    }

    gain = measure.read_wrdata_complex(folder / "cg_gain.txt", ["one", "ten"])
    for tag, suffix in (("one", ""), ("ten", "_x10")):
        frequency, magnitude = gain["x"].real, np.abs(gain[tag])
        low = float(magnitude[0])
        falling = np.nonzero(magnitude <= low / math.sqrt(2))[0]
        if falling.size == 0:
            raise PowerError("the CG current gain never falls by 3 dB below 100 GHz")
        index = int(falling[0])
        f3db = float(np.exp(np.interp(low / math.sqrt(2), magnitude[[index, index - 1]],
                                      np.log(frequency[[index, index - 1]]))))
        figures[f"cg_gain_low{suffix}"] = low
        figures[f"cg_gain_1950{suffix}"] = float(np.interp(FREQUENCY, frequency, magnitude))
        figures[f"cg_f3db{suffix}_ghz"] = 1e-9 * f3db

    probes = measure.read_wrdata_complex(folder / "gate_z.txt", ["one", "ten"])
    for tag, suffix in (("one", ""), ("ten", "_x10")):
        impedance = -1 / complex(probes[tag][0])
        figures[f"cg_gate_r{suffix}_ohm"] = impedance.real
        figures[f"cg_gate_x{suffix}_ohm"] = impedance.imag

    # peak with the CS drain at or above the floor, fixed CG gate
    stack = measure.read_wrdata(folder / "stack_gate.txt", ["i", "mid"])
    current, mid = -stack["i"], stack["mid"]
    floor = np.nonzero(mid < MID_FLOOR)[0]
    if floor.size == 0:
        figures["peak_ma"] = 1e3 * float(current[-1])
    else:
        index = int(floor[0])
        figures["peak_ma"] = 1e3 * float(np.interp(MID_FLOOR, mid[[index, index - 1]], current[[index, index - 1]]))

    # knee at each CG gate, CS gate at its rated top
    for index, step in enumerate(CG_GATE_STEPS):
        knee = measure.read_wrdata(folder / f"knee_{index}.txt", ["i", "mid"])
        drain = first_crossing(knee["x"], -1e3 * knee["i"], PEAK_NEED_MA)
        figures[f"knee_cg{step:+.1f}_v".replace("+", "p").replace(".", "p")] = math.nan if drain is None else drain
        if step == 0.0:
            figures["knee_top_ma"] = float(-1e3 * knee["i"][-1])

    sweep = measure.read_wrdata(folder / "cg_gate.txt", ["i"])
    gate = first_crossing(sweep["x"], -1e3 * sweep["i"], PEAK_NEED_MA)
    figures["cg_gate_over_vcas_v"] = math.nan if gate is None else gate - VCAS

    # CS gate bias for each rest current, drains at the corner's supply
    biased = measure.read_wrdata(folder / "stack_gate_vdd.txt", ["i", "mid"])
    for rest in sorted({case.rest_ma for case in CASES}):
        gate = first_crossing(biased["x"], -1e3 * biased["i"], rest)
        if gate is None:
            raise PowerError(f"the stack never reaches {rest} mA")
        figures[f"vb_{rest:g}ma_v"] = gate
        figures[f"rest_mid_{rest:g}ma_v"] = float(np.interp(gate, biased["x"], biased["mid"]))
    return figures


# Transformer between the drains and 50 ohm

def transformer_deck(corner):
    return f"""* Kotix output transformer between the drains and 50 ohm
{header(corner)}
xpass 0 bal_p bal_n 0 l1_p l1_n 0 gate_p gate_n 0 outp outn tap rfout 0 kotix_passives
vtap tap 0 0
rload rfout 0 {LOAD}
iin outn outp dc 0 ac 1
.control
ac lin 11 1.8g 2.3g
wrdata transformer.txt v(outp) v(outn) v(rfout)
.endc
.end
"""


def transformer_figures(folder):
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
    return figures


# Main stage alone

def ramp_envelope(low, high):
    return (f"benv env 0 v='{low}*pow({high / low:.6g}, min(max((time - {HOLD})/{RAMP}, 0), 1))'",
            HOLD + RAMP)


def step_envelope(low, high):
    return f"benv env 0 v='time < {CW_LOW_UNTIL} ? {low} : {high}'", CW_END


def stage_side(side, case, vb):
    lines = [f"rsrc_{side} src_{side} port_{side} {STAGE_SERIES_OHM}",
             f"vin_{side} port_{side} in_{side} 0",
             f"vcs_{side} in_{side} csg_{side} 0",
             f"xcs_{side} mid_{side} csg_{side} 0 0 {CS}",
             *hv_nmos(f"drn_{side}", f"cgg_{side}", f"mid_{side}", f"xcg_{side}", CG_WIDTH_UM, CG_FINGERS,
                      case.instances),
             f"vdrn_{side} drn_{side} out_{side} 0"]
    if case.drive == "divider":
        lines += [f"xrcas_{side} vcas cgg_{side} 0 rsil w=0.5u l=357u",
                  f"vcg_{side} in_{side} up_{side} 0",
                  f"xcup_{side} up_{side} cgg_{side} cap_cmim w=36.5u l=36.5u",
                  f"xcdn_{side} cgg_{side} 0 cap_cmim w=63.2u l=63.2u"]
    elif case.drive == "tie":
        lines += [f"vcg_{side} in_{side} cgg_{side} {vb - VCAS:.6f}"]
    else:
        lines += [f"bcg_{side} cgsrc_{side} 0 v='{VCAS} + {case.ratio}*(v(in_{side}) - {vb:.6f})'",
                  f"vcg_{side} cgsrc_{side} cgg_{side} 0"]
    return lines


def stage_deck(corner, case, vb, envelope):
    source, stop = envelope
    lines = [f"* Kotix main stage alone, {case.about}", header(corner),
             "vvdd tap 0 {vdd}", f"vvcas vcas 0 {VCAS}", f"vvb vb 0 {vb:.6f}", source,
             f"bsrc_p src_p 0 v='{vb:.6f} + v(env)*sin(2*3.141592654*{FREQUENCY:g}*time)'",
             f"bsrc_n src_n 0 v='{vb:.6f} - v(env)*sin(2*3.141592654*{FREQUENCY:g}*time)'",
             "xpass 0 bal_p bal_n 0 l1_p l1_n 0 in_p in_n vb out_p out_n tap rfout 0 kotix_passives",
             f"rload rfout 0 {LOAD}"]
    for side in "pn":
        lines += stage_side(side, case, vb)
    saved = ["v(src_p)", "v(rfout)", "i(vvdd)"] + [
        f"{kind}({name}_{side})" for side in "pn"
        for kind, name in [("v", "in"), ("i", "vin"), ("i", "vcs"), ("i", "vcg"), ("v", "cgg"), ("v", "mid"),
                           ("v", "drn"), ("i", "vdrn")]]
    lines += [OPTIONS, f".tran {STEP:g} {stop:g} 0 {STEP:g}", ".control", "run",
              f"write stage.raw {' '.join(saved)}", ".endc", ".end", ""]
    return "\n".join(lines)


def power(voltage, current):
    """Real power at the fundamental from window phasors, into the current's direction."""
    return 0.5 * np.real(voltage * np.conj(current))


class Windows:
    """Phasors of a raw file's vectors over consecutive two-cycle windows at the drive frequency."""

    def __init__(self, path):
        self.vectors = measure.read_raw(path)
        self.time = self.vectors["time"]
        self.centres, _ = measure.cycle_phasors(self.time, self.vectors["rfout"], FREQUENCY, WINDOW_CYCLES)
        self.period = WINDOW_CYCLES / FREQUENCY

    def phasor(self, name):
        if name not in self.vectors:
            raise PowerError(f"{name} is not in the raw file")
        return measure.cycle_phasors(self.time, self.vectors[name], FREQUENCY, WINDOW_CYCLES)[1]

    def mean(self, name):
        return measure.window_means(self.time, self.vectors[name], self.period)


def stage_curves(folder, case, vdd):
    windows = Windows(folder / "stage.raw")
    get = windows.phasor
    sides = {side: {"in": get(f"in_{side}"), "vin": get(f"i(vin_{side})"), "vcs": get(f"i(vcs_{side})"),
                    "vcg": get(f"i(vcg_{side})"), "cgg": get(f"cgg_{side}"), "mid": get(f"mid_{side}"),
                    "drn": get(f"drn_{side}"), "vdrn": get(f"i(vdrn_{side})")} for side in "pn"}
    curves = {"time": windows.centres, "source_v": np.abs(get("src_p")),
              "out_v": np.abs(get("rfout")), "supply_w": -vdd * windows.mean("i(vvdd)")}
    curves["out_w"] = curves["out_v"] ** 2 / (2 * LOAD)
    curves["drain_w"] = sum(power(s["drn"], s["vdrn"]) for s in sides.values())
    curves["cs_w"] = sum(power(s["in"], s["vcs"]) for s in sides.values())
    cg_node = "in" if case.drive in ("divider", "tie") else "cgg"
    curves["cg_w"] = sum(power(s[cg_node], s["vcg"]) for s in sides.values())
    curves["drive_w"] = sum(power(s["in"], s["vin"]) for s in sides.values())
    if case.drive == "source":
        curves["drive_w"] = curves["drive_w"] + curves["cg_w"]
    side = sides["p"]
    curves["drain_swing_v"] = np.abs(side["drn"])
    curves["mid_swing_v"] = np.abs(side["mid"])
    curves["cgg_swing_v"] = np.abs(side["cgg"])
    curves["cs_gate_swing_v"] = np.abs(side["in"])
    curves["mid_dc_v"] = windows.mean("mid_p")
    curves["gate_z"] = side["in"] / (side["vcs"] + side["vcg"]) if case.drive != "source" else side["in"] / side["vcs"]
    return curves


def at(curves, time_point, name):
    return float(np.interp(time_point, curves["time"], curves[name]))


def stage_figures(curves):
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
        "drive_cs_p1db_mw": 1e3 * at(curves, moment, "cs_w"),
        "drive_cg_p1db_mw": 1e3 * at(curves, moment, "cg_w"),
        "supply_p1db_mw": 1e3 * at(curves, moment, "supply_w"),
        "mid_swing_p1db_v": at(curves, moment, "mid_swing_v"),
        "mid_dc_p1db_v": at(curves, moment, "mid_dc_v"),
        "mid_over_drain_p1db": at(curves, moment, "mid_swing_v") / at(curves, moment, "drain_swing_v"),
        "cgg_over_csg_p1db": at(curves, moment, "cgg_swing_v") / at(curves, moment, "cs_gate_swing_v"),
        "pmax_dbm": float(out_dbm[ramp].max()),
    }
    reached = first_crossing(curves["time"][ramp], out_dbm[ramp], TARGET_DBM)
    if reached is None:
        figures["drive_14dbm_mw"] = math.nan
        figures["compression_14dbm_db"] = math.nan
        figures["cs_gate_swing_14dbm_v"] = math.nan
        figures["power_gain_14dbm_db"] = math.nan
    else:
        figures["drive_14dbm_mw"] = 1e3 * at(curves, reached, "drive_w")
        figures["compression_14dbm_db"] = reference - (TARGET_DBM - float(
            np.interp(reached, curves["time"][ramp], level_db[ramp])))
        figures["cs_gate_swing_14dbm_v"] = at(curves, reached, "cs_gate_swing_v")
        drive = figures["drive_14dbm_mw"]
        figures["power_gain_14dbm_db"] = TARGET_DBM - 10 * math.log10(drive) if drive > 0 else math.nan
    load_moment = moment if reached is None else reached
    impedance = complex(np.interp(load_moment, curves["time"], curves["gate_z"].real),
                        np.interp(load_moment, curves["time"], curves["gate_z"].imag))
    return figures, impedance


def compression_check(folder, vdd, case):
    """Gain drop between the two held levels of a stepped CW run."""
    curves = stage_curves(folder, case, vdd)
    gain = 10 * np.log10(np.maximum(curves["out_w"], 1e-30)) - 20 * np.log10(curves["source_v"])
    low = (curves["time"] > CW_LOW_UNTIL - 30e-9) & (curves["time"] < CW_LOW_UNTIL - 2e-9)
    high = curves["time"] > CW_END - 30e-9
    return float(np.mean(gain[low]) - np.mean(gain[high]))


def output_with_drive(curves, available_w):
    """Largest output of the ramp while the drive stays within available_w, in dBm."""
    ramp = curves["time"] > HOLD
    allowed = ramp & (curves["drive_w"] <= available_w)
    if not allowed.any():
        return math.nan
    return 10 * math.log10(float(curves["out_w"][allowed].max()) / 1e-3)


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


def driver_deck(corner, impedance, l1_nh, l2_nh, vb_driver, analysis, instances):
    c1_side = cmim_side_um(C1_PF)
    lines = ["* Kotix driver alone into a model of the main gates", header(corner),
             f".param l1_l={l1_nh:.6g}n" + (f" l2_l={l2_nh:.6g}n" if l2_nh else ""),
             "vvdd tap 0 {vdd}", f"vvcasd vcasd 0 {VCASD}", f"vvbd vbd 0 {vb_driver:.6f}"]
    if analysis == "ac":
        lines += ["vrf rf_src 0 0", "iac drv_n drv_p dc 0 ac 1"]
    else:
        low = 2 * math.sqrt(2 * LOAD * 1e-3 * 10 ** (DRIVER_LOW_DBM / 10))
        span = (DRIVER_HIGH_DBM - DRIVER_LOW_DBM) / 20
        lines += [f"benv env 0 v='{low:.6g}*pow(10, {span:g}*min(max((time - {HOLD})/{RAMP}, 0), 1))'",
                  f"brf rf_src 0 v='v(env)*sin(2*3.141592654*{FREQUENCY:g}*time)'"]
    lines += [f"rrf rf_src rfin {LOAD}",
              "xpass rfin dg_p dg_n vbd drv_p drv_n tap gate_p gate_n 0 xo_p xo_n 0 0 0 kotix_passives"]
    for side in "pn":
        lines += [f"xcs_{side} dmid_{side} dg_{side} 0 0 {DRIVER_CS}",
                  *hv_nmos(f"drv_{side}", "vcasd", f"dmid_{side}", f"xcg_{side}", DRIVER_CG_WIDTH_UM,
                           DRIVER_CG_FINGERS, instances),
                  f"xrf_{side} drv_{side} fb_{side} 0 rsil w=2u l=196.7u",
                  f"xcf_{side} fb_{side} dg_{side} cap_cmim w=33.8u l=33.8u",
                  f"xc1_{side} drv_{side} c1_{side} cap_cmim w={c1_side:.3f}u l={c1_side:.3f}u",
                  f"vc1_{side} c1_{side} gate_{side} 0"]
        lines += load_lines(side, impedance)
    lines += [OPTIONS, ".control"]
    if analysis == "ac":
        lines += ["dc vvbd 0.3 1.0 0.5m",
                  f"meas dc vb_rest find v(vbd) when i(vvdd)=-{2 * DRIVER_REST_MA}m",
                  "echo \"driver_vb = $&vb_rest\"", "alter vvbd = vb_rest",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "wrdata driver_ac.txt v(drv_p) v(drv_n)"]
    else:
        lines += [f"tran {STEP:g} {HOLD + RAMP:g} 0 {STEP:g}",
                  "write driver.raw v(rf_src) v(gate_p) v(gate_n) i(vc1_p) i(vc1_n) v(drv_p) v(dmid_p) i(vvdd)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Each side of a centre-tapped winding carries L/2 with R = omega_q*L/(2Q) in the odd mode.

def winding_admittance(l_nh):
    omega, omega_q = 2 * math.pi * FREQUENCY, 2 * math.pi * Q_FREQUENCY
    half = 0.5e-9 * l_nh
    return 1 / complex(omega_q * half / Q_PASSIVE, omega * half)


def resonating_nh(susceptance):
    """Centre-tapped winding (Q of 10) that cancels this capacitive susceptance a side."""
    if susceptance <= 0:
        raise PowerError("the node to be resonated is not capacitive")
    omega = 2 * math.pi * FREQUENCY
    a = Q_FREQUENCY / (FREQUENCY * Q_PASSIVE)
    return 2e9 / (omega * susceptance * (1 + a * a))


def resonant_l1_nh(folder, l1_nh):
    """L1 that resonates the driver's drain at the drive frequency."""
    data = measure.read_wrdata_complex(folder / "driver_ac.txt", ["p", "n"])
    between = complex(data["p"][0] - data["n"][0])
    return resonating_nh((2 / between - winding_admittance(l1_nh)).imag)


def driver_figures(folder):
    vectors = measure.read_raw(folder / "driver.raw")
    time = vectors["time"]
    centres, source = measure.cycle_phasors(time, vectors["rf_src"], FREQUENCY, WINDOW_CYCLES)
    delivered = sum(power(measure.cycle_phasors(time, vectors[f"gate_{side}"], FREQUENCY, WINDOW_CYCLES)[1],
                          measure.cycle_phasors(time, vectors[f"i(vc1_{side})"], FREQUENCY, WINDOW_CYCLES)[1])
                    for side in "pn")
    available = np.abs(source) ** 2 / (8 * LOAD)
    ramp = (centres > HOLD + WINDOW_CYCLES / FREQUENCY) & (centres < HOLD + RAMP)
    pin = 10 * np.log10(available / 1e-3)
    pout = 10 * np.log10(np.maximum(delivered, 1e-30) / 1e-3)
    p1db, _, gain = measure.p1db(pin[ramp], pout[ramp])
    return {"p1db_dbm": p1db, "p1db_mw": 10 ** (p1db / 10), "gain_db": gain,
            "pmax_mw": float(10 ** (pout[ramp].max() / 10))}


# One corner

def corner_study(runner, corner):
    vdd = supply(corner)
    figures = {}

    folder, log = runner.run(dc_deck(corner), corner, "cascode")
    figures.update(cascode_figures(folder, log))
    folder, _ = runner.run(transformer_deck(corner), corner, "transformer")
    figures.update(transformer_figures(folder))

    stages, loads = {}, {}
    for case in CASES:
        vb = figures[f"vb_{case.rest_ma:g}ma_v"]
        folder, _ = runner.run(stage_deck(corner, case, vb, ramp_envelope(STAGE_LOW_V, STAGE_HIGH_V)),
                               corner, f"stage_{case.name}")
        curves = stage_curves(folder, case, vdd)
        stage, impedance = stage_figures(curves)
        # the ten-device runs take four times as long, and the check reads the same on the others
        if case.instances == 1:
            folder, _ = runner.run(stage_deck(corner, case, vb, step_envelope(STAGE_LOW_V, stage["p1db_source_v"])),
                                   corner, f"cw_{case.name}")
            stage["cw_compression_db"] = compression_check(folder, vdd, case)
        stages[case.name] = (stage, curves)
        loads[case.name] = impedance
        figures.update({f"{case.name}.{key}": value for key, value in stage.items()})

    # the driver into each gate network at 12.2 nH and at resonance
    vb_driver = 0.6
    for run in DRIVER_RUNS:
        impedance = loads[run.load]
        figures[f"gate_r_{run.load}_ohm"], figures[f"gate_x_{run.load}_ohm"] = impedance.real, impedance.imag
        l2 = resonating_nh((1 / impedance).imag) if run.tune_l2 else None
        if l2:
            figures[f"driver_{run.name}_l2_nh"] = l2
        folder, log = runner.run(driver_deck(corner, impedance, L1_NH, l2, vb_driver, "ac", run.instances), corner,
                                 f"driver_ac_{run.name}")
        vb_driver = echoed(log, ["driver_vb"])["driver_vb"]
        figures["driver_vb_v"] = vb_driver
        resonant = resonant_l1_nh(folder, L1_NH)
        figures[f"driver_{run.name}_l1_resonant_nh"] = resonant
        choices = [("res", resonant)] if run.instances > 1 else [("l1", L1_NH), ("res", resonant)]
        best = None
        for tag, l1 in choices:
            folder, _ = runner.run(driver_deck(corner, impedance, l1, l2, vb_driver, "tran", run.instances), corner,
                                   f"driver_{run.name}_{tag}")
            driver = driver_figures(folder)
            for key, value in driver.items():
                figures[f"driver_{run.name}_{tag}_{key}"] = value
            best = driver if best is None or driver["p1db_mw"] > best["p1db_mw"] else best
        figures[f"driver_{run.name}_mw"] = best["p1db_mw"]
        figures[f"driver_{run.name}_saturated_mw"] = best["pmax_mw"]
        available = figures.get(f"driver_{run.load}_available_mw", 0.0)
        figures[f"driver_{run.load}_available_mw"] = max(available, best["p1db_mw"])

    # what the stage reaches with the drive that the driver gives at its own 1 dB point
    best_dbm, best_case = -math.inf, ""
    for case in CASES:
        stage, curves = stages[case.name]
        available = figures[f"driver_{case.driver_load}_available_mw"]
        if stage["drive_p1db_mw"] <= available:
            reach = stage["p1db_dbm"]
        else:
            reach = min(stage["p1db_dbm"], output_with_drive(curves, 1e-3 * available))
        figures[f"{case.name}.reach_dbm"] = reach
        if reach > best_dbm:
            best_dbm, best_case = reach, case.name
    figures["best_reach_dbm"] = best_dbm
    figures["best_reach_case"] = best_case
    return figures


# Report

ROWS = [
    ("CS VDSAT at 18 mA (V)", "cs_vdsat_v", ".3f"),
    ("CG density at VS = VDSAT (uA/um)", "cg_density_ua_um", ".2f"),
    ("CG density at VS = 0.2 V (uA/um)", "cg_density_0p2_ua_um", ".2f"),
    ("CG density at L = 0.45 um, VS = VDSAT (uA/um)", "cg_density_short_ua_um", ".2f"),
    ("CG intrinsic fT from the op (GHz)", "cg_fug_ghz", ".2f"),
    ("CG current gain, low frequency", "cg_gain_low", ".3f"),
    ("CG current gain at 1.95 GHz", "cg_gain_1950", ".3f"),
    ("CG current gain -3 dB (GHz)", "cg_f3db_ghz", ".2f"),
    ("CG current gain -3 dB, ten devices (GHz)", "cg_f3db_x10_ghz", ".2f"),
    ("CG gate at 1.95 GHz, R (ohm)", "cg_gate_r_ohm", ".1f"),
    ("CG gate at 1.95 GHz, X (ohm)", "cg_gate_x_ohm", ".1f"),
    ("CG gate at 1.95 GHz, ten devices, R (ohm)", "cg_gate_r_x10_ohm", ".1f"),
    ("CS drain at rest, 18 mA (V)", "rest_mid_18ma_v", ".3f"),
    ("peak with the CS drain >= 0.1 V (mA)", "peak_ma", ".1f"),
    ("stack at CS gate 1.65 V, VD 1.8 V (mA)", "knee_top_ma", ".1f"),
    ("knee for 84 mA, CG gate at VCAS (V)", "knee_cgp0p0_v", ".2f"),
    ("knee for 84 mA, CG gate at VCAS + 0.3 V (V)", "knee_cgp0p3_v", ".2f"),
    ("knee for 84 mA, CG gate at VCAS + 0.5 V (V)", "knee_cgp0p5_v", ".2f"),
    ("knee for 84 mA, CG gate at VCAS + 0.7 V (V)", "knee_cgp0p7_v", ".2f"),
    ("knee for 84 mA, CG gate at VCAS + 1.0 V (V)", "knee_cgp1p0_v", ".2f"),
    ("CG gate over VCAS for 84 mA, VS 0.1 V, VD 0.5 V (V)", "cg_gate_over_vcas_v", ".2f"),
]
ROWS += [(f"{case.name}: {label}", f"{case.name}.{key}", form) for case in CASES for label, key, form in [
    ("voltage gain, CS gates to RFOUT (dB)", "gain_v_db", ".2f"), ("P1dB at RFOUT (dBm)", "p1db_dbm", ".2f"),
    ("P1dB at the drains (dBm)", "p1db_drain_dbm", ".2f"), ("stepped CW compression (dB)", "cw_compression_db", ".2f"),
    ("PAE at P1dB (%)", "pae_p1db_pct", ".1f"), ("drive at P1dB (mW)", "drive_p1db_mw", ".2f"),
    ("into CS gates at P1dB (mW)", "drive_cs_p1db_mw", ".2f"), ("into CG gates at P1dB (mW)", "drive_cg_p1db_mw", ".2f"),
    ("CS drain swing over drain swing at P1dB", "mid_over_drain_p1db", ".2f"),
    ("CS drain at P1dB, mean (V)", "mid_dc_p1db_v", ".3f"),
    ("CG gate swing over CS gate swing at P1dB", "cgg_over_csg_p1db", ".2f"),
    ("largest output (dBm)", "pmax_dbm", ".2f"), ("compression at 14 dBm (dB)", "compression_14dbm_db", ".1f"),
    ("drive at 14 dBm (mW)", "drive_14dbm_mw", ".2f"),
    ("power gain at 14 dBm (dB)", "power_gain_14dbm_db", ".1f"),
    ("output with the driver's drive (dBm)", "reach_dbm", ".2f")]]
ROWS += [
    ("driver into the divider gates, 12.2 nH (mW)", "driver_divider_l1_p1db_mw", ".2f"),
    ("driver into the divider gates, resonant L1 (mW)", "driver_divider_res_p1db_mw", ".2f"),
    ("driver into the tied gates, 12.2 nH (mW)", "driver_tie_l1_p1db_mw", ".2f"),
    ("driver into the tied gates, resonant L1 (mW)", "driver_tie_res_p1db_mw", ".2f"),
    ("driver into the tied gates, saturated (mW)", "driver_tie_saturated_mw", ".2f"),
    ("driver, ten-device CGs, tied gates, resonant L1 (mW)", "driver_tie_x10_res_p1db_mw", ".2f"),
    ("driver, ten-device CGs, saturated (mW)", "driver_tie_x10_saturated_mw", ".2f"),
    ("as above, L2 resonating the gates (mW)", "driver_tie_x10_l2_res_p1db_mw", ".2f"),
    ("as above, saturated (mW)", "driver_tie_x10_l2_saturated_mw", ".2f"),
    ("L2 resonating the ten-device tied gates (nH)", "driver_tie_x10_l2_l2_nh", ".2f"),
    ("resonant L1, tied gates (nH)", "driver_tie_l1_resonant_nh", ".1f"),
    ("tied gates as the driver's load, R (ohm)", "gate_r_tie_ohm", ".2f"),
    ("tied gates as the driver's load, X (ohm)", "gate_x_tie_ohm", ".2f"),
    ("ten-device tied gates as the driver's load, R (ohm)", "gate_r_tie_x10_ohm", ".2f"),
    ("ten-device tied gates as the driver's load, X (ohm)", "gate_x_tie_x10_ohm", ".2f"),
]
ROWS += [(f"transformer loss at {f / 1e9:g} GHz (dB)", f"xfmr_loss_{f / 1e6:.0f}_db", ".2f") for f in BAND]
ROWS += [(f"drains see at {f / 1e9:g} GHz, R parallel (ohm)", f"xfmr_rpar_{f / 1e6:.0f}_ohm", ".1f") for f in BAND]
ROWS += [(f"drains see at {f / 1e9:g} GHz, X parallel (ohm)", f"xfmr_xpar_{f / 1e6:.0f}_ohm", ".1f") for f in BAND]
ROWS += [("best output with the driver's drive (dBm)", "best_reach_dbm", ".2f"),
         ("case that gives it", "best_reach_case", "")]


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


def write_results(results, date, commit, cpu, wall):
    lines = ["# Power limit", "",
             f"Generated by `make power` (scripts/power_limit.py) on {date}, tree at commit {commit}, "
             f"{cpu:.0f} s of CPU and {wall:.0f} s of wall time with {WORKERS} runs at once. Schematic, no mismatch, "
             "ideal drive and bias sources. A value of none means that the run never reached the level, and the "
             "stepped CW check is not run on the ten-device cases.", "",
             "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, key, form in ROWS:
        lines.append(f"| {label} | " + " | ".join(text(results[c].get(key), form) for c in CORNERS) + " |")
    lines += ["", "Cases of the main stage:", ""] + [f"- {case.name}: {case.about}" for case in CASES] + [""]
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="run only these corners")
    corners = parser.parse_args().corner or CORNERS

    start = time.monotonic()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = tree_commit()
    runner = Runner()
    results, failed = {}, []
    # each corner's runs are sequential, so two corners run at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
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
    if not failed and corners == CORNERS:
        write_results(results, date, commit, runner.cpu, wall)
        print(f"wrote {RESULTS.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
