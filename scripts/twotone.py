"""Whole-circuit runs at typical for the radio team's scripts: decks, ngspice, two-tone IMD3 and PAE."""

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from kotix import kit, measure  # noqa: E402

CIRCUIT = os.path.join(ROOT, "circuit", "kotix.sp")
LOW, HIGH = 1.9e9, 2.0e9
CENTRE = 1.95e9
TARGET_DBM = 6.0
TOLERANCE_DB = 0.5
LOAD = 50.0

TIME_STEP = 10e-12
GRID_STEP = 5e-12

SPICE_OPTIONS = ".option reltol=1e-4 method=gear"


SimulationError = kit.SimulationError


@dataclass(frozen=True)
class Tones:
    """Two tones spacing apart about centre, settling for whole spacing periods, then measured over more."""

    centre: float = CENTRE
    spacing: float = HIGH - LOW
    settle_periods: int = 3
    periods: int = 2

    def __post_init__(self):
        if not 0 < self.spacing < self.centre:
            raise SimulationError(f"tones {self.spacing:g} Hz apart about {self.centre:g} Hz")
        for name in ("settle_periods", "periods"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise SimulationError(f"{name} must be a whole number from 1, got {value!r}")

    @property
    def low(self):
        return self.centre - self.spacing / 2

    @property
    def high(self):
        return self.centre + self.spacing / 2

    @property
    def period(self):
        return 1 / self.spacing

    @property
    def settle(self):
        return self.settle_periods * self.period

    @property
    def stop(self):
        return (self.settle_periods + self.periods) * self.period


# The main stage's cascode gate settles through 5 kohm and 20 pF (100 ns), yet
# three periods of the 100 MHz spacing (30 ns) read IMD3 within 0.1 dB of the
# settled figure in make memory's 100 MHz run at tt. Narrower spacings wait
# longer (scripts/memory.py).
TONES = Tones()


def prepare(folder):
    """Build folder with its own .spiceinit and typical header; returns the header's path."""
    kit.spiceinit(folder)
    path = os.path.join(folder, "tt.lib")
    with open(path, "w") as stream:
        stream.write(kit.corner_header("tt"))
    return path


def run_ngspice(folder, name, deck):
    """Run deck in batch mode inside folder; returns the CPU seconds of the run."""
    return kit.run(deck, folder, name)[1]


# Bench around the whole circuit

def bench(header, parameters=None, core=None):
    """Supplies, bias reference, selects and the circuit, in the style of the project's benches.

    core is a core netlist, such as the extraction, in place of circuit/kotix_core.sp.
    """
    lines = [f".include {header}", kit.circuit(core).rstrip("\n")]
    if parameters:
        lines.append(".param " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items()))
    lines += [
        "",
        "vvdd vdd_src 0 {vdd}",
        "rvdd vdd_src vdd_feed 0.2",
        "lvdd vdd_feed vdd 1n",
        "vvddd vddd_src 0 {vddd}",
        "rvddd vddd_src vddd 1",
        "iiref vdd iref 50u",
        *(f"lvss{index} vss vss_{index} 0.8n\nrvss{index} vss_{index} 0 0.1" for index in range(1, 5)),
        "vsel sel_src 0 0",
    ]
    lines += [f"rsel{index} sel_src sel{index} 1k" for index in range(6)]
    lines += [
        "rdrv_off sel_src drv_off 1k",
        "rmain_off sel_src main_off 1k",
        "ctest test 0 2p",
        "rload rfout 0 50",
        "xkotix rfin rfout vdd vddd vss iref test sel0 sel1 sel2 sel3 sel4 sel5 drv_off main_off 0 0 kotix",
        SPICE_OPTIONS,
    ]
    return "\n".join(lines) + "\n"


def amplitude(available_dbm):
    """Open-circuit peak voltage of a 50 ohm source with this available power."""
    return 2 * math.sqrt(2 * LOAD * 1e-3 * 10 ** (available_dbm / 10))


def small_signal_gain(folder, name, header, parameters=None, frequency=CENTRE, core=None):
    """Transducer gain in dB of the whole circuit from an AC run; returns (gain, CPU seconds)."""
    deck = "* Kotix small-signal gain\n" + bench(header, parameters, core) + f"""
vrf rf_src 0 dc 0 ac 1
rrf rf_src rfin 50

.control
ac lin 1 {frequency:.6g} {frequency:.6g}
let gain_re = real(2*v(rfout))
let gain_im = imag(2*v(rfout))
wrdata {name}.txt gain_re gain_im
.endc
.end
"""
    seconds = run_ngspice(folder, name, deck)
    columns = measure.read_wrdata(os.path.join(folder, name + ".txt"), ["re", "im"])
    gain = abs(complex(columns["re"][0], columns["im"][0])) ** 2
    return measure.db10(gain), seconds


def two_tone(folder, name, header, pin_dbm, parameters=None, tones=TONES, core=None):
    """Two-tone transient at pin_dbm available per tone; returns figures and CPU seconds."""
    tone = amplitude(pin_dbm)
    stop = tones.stop
    title = f"* Kotix two-tone at {tones.low / 1e9:g} and {tones.high / 1e9:g} GHz\n"
    deck = title + bench(header, parameters, core) + f"""
vtone_low rf_src tone_mid dc 0 sin(0 {tone:.6g} {tones.low:.10g})
vtone_high tone_mid 0 dc 0 sin(0 {tone:.6g} {tones.high:.10g})
rrf rf_src rfin 50

.save v(rfout) v(vdd_src) i(vvdd) v(vddd_src) i(vvddd)
.tran {TIME_STEP:.6g} {stop:.6g} 0 {TIME_STEP:.6g}

.control
run
write {name}.raw
.endc
.end
"""
    seconds = run_ngspice(folder, name, deck)
    vectors = measure.read_raw(os.path.join(folder, name + ".raw"))
    for vector in ("time", "rfout", "vdd_src", "i(vvdd)", "vddd_src", "i(vvddd)"):
        if vector not in vectors:
            raise SimulationError(f"{name}: {vector} is not in the raw file")
    time = vectors["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise SimulationError(f"{name}: the transient stopped at {time[-1]:.4g} s")
    supply = -(vectors["vdd_src"] * vectors["i(vvdd)"] + vectors["vddd_src"] * vectors["i(vvddd)"])
    figures = measure_two_tone(time, vectors["rfout"], supply, pin_dbm, tones)
    return figures, seconds


def imd3_sides(time, signal, low, high):
    """Lower (2 low - high) and upper (2 high - low) third-order products against the weaker tone, in dBc."""
    powers = [measure.tone_power(time, signal, frequency) for frequency in (low, high, 2 * low - high, 2 * high - low)]
    carrier = min(powers[:2])
    if not carrier > 0:
        raise measure.MeasureError("no tone in the record")
    return tuple(measure.db10(max(product, 1e-30) / carrier) for product in powers[2:])


def measure_two_tone(time, output, supply_power, pin_dbm, tones=TONES):
    """IMD3, output per tone and PAE over whole tone-spacing periods after settling."""
    count = int(round(tones.periods * tones.period / GRID_STEP))
    grid = tones.settle + np.arange(count) * GRID_STEP
    if grid[-1] > time[-1]:
        raise measure.MeasureError(f"the record ends at {time[-1]:.4g} s, before {grid[-1]:.4g} s")
    signal = np.interp(grid, time, output)
    imd3 = measure.imd3_dbc(grid, signal, tones.low, tones.high)
    lower, upper = imd3_sides(grid, signal, tones.low, tones.high)

    # each period alone, to show that the record has settled
    per_period = int(round(tones.period / GRID_STEP))
    windows = [measure.imd3_dbc(grid[k:k + per_period], signal[k:k + per_period], tones.low, tones.high)
               for k in range(0, count, per_period)]

    outputs = [measure.tone_power(grid, signal, frequency) / LOAD for frequency in (tones.low, tones.high)]
    available = 2 * 1e-3 * 10 ** (pin_dbm / 10)
    supply = float(np.mean(np.interp(grid, time, supply_power)))
    return {
        "imd3_dbc": imd3,
        "imd3_lower_dbc": lower,
        "imd3_upper_dbc": upper,
        "imd3_drift_db": max(windows) - min(windows),
        "pin_dbm_per_tone": pin_dbm,
        "pout_dbm_per_tone": measure.dbm(sum(outputs) / 2),
        "pout_lower_dbm": measure.dbm(outputs[0]),
        "pout_upper_dbm": measure.dbm(outputs[1]),
        "pae_pct": measure.pae_percent(sum(outputs), available, supply),
        "supply_mw": 1e3 * supply,
    }


def two_tone_at_target(folder, name, header, gain_db, parameters=None, tones=TONES, core=None):
    """Two-tone run aimed at TARGET_DBM per tone, with one correction run if it misses."""
    pin = TARGET_DBM - gain_db
    figures, seconds = two_tone(folder, name, header, pin, parameters, tones, core)
    runs = 1
    miss = TARGET_DBM - figures["pout_dbm_per_tone"]
    if abs(miss) > TOLERANCE_DB:
        figures, more = two_tone(folder, name + "_corrected", header, pin + miss, parameters, tones, core)
        seconds += more
        runs += 1
    figures["runs"] = runs
    return figures, seconds


def report_failures(failures):
    """Print each failed run and return the exit code."""
    for failure in failures:
        print("failed: " + failure, file=sys.stderr)
    return 1 if failures else 0


def exit_with(main, name):
    """Run a script's main and exit with its code; a failed simulation or measurement exits 1."""
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
