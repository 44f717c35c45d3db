"""Runs the design-review checks that need no sign-off bench, and prints their figures."""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kotix import kit  # noqa: E402

BUILD = ROOT / "build" / "review"
CIRCUIT = ROOT / "circuit"


# the whole circuit at rest, supplies as in the sign-off benches
WHOLE_CIRCUIT = f"""
.include {CIRCUIT}/kotix.sp
vvdd vdd_src 0 {{vdd}}
rvdd vdd_src vdd_feed 0.2
lvdd vdd_feed vdd 1n
vvddd vddd 0 {{vddd}}
iiref vdd iref 50u
rin rfin 0 50
rout rfout 0 50
"""


def values(log):
    return {match[1].lower(): float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}


def dr1_main_side(corner, vcas):
    """One main side, drain held at 0.6 V and VCAS at its corner value, CS gate swept."""
    deck = kit.corner_header(corner) + f"""
vdrain drain 0 0.6
vgate gate 0 0.6
vcas cas 0 {vcas}
xcs mid gate 0 0 sg13_lv_nmos w=640u l=0.13u ng=64
xcg drain cas mid 0 sg13_hv_nmos w=2000u l=0.6u ng=200
.control
dc vgate 0.3 1.2 0.01
let id = -i(vdrain)
meas dc peak_ma max id
let peak_ma = peak_ma*1000
print peak_ma
meas dc rest_mid find v(mid) when id=0.014
.endc
.end
"""
    found = values(kit.run("* DR1 main side\n" + deck, BUILD, f"dr1_{corner}")[0])
    return found["peak_ma"], found.get("rest_mid", float("nan"))


def dr3_passive(network, frequency, cap):
    """Transducer gain of the balun or the transformer alone, between its design impedances."""
    header = kit.corner_header("tt", cap=cap)
    if network == "balun":
        ports = "vsrc src 0 dc 0 ac 1\nrsrc src rfin 50\nrload drv_inp drv_inn 100\n"
        load = "v(drv_inp)-v(drv_inn)"
        gain = "mag({load})^2/100/(1/(4*50))"
    else:
        ports = "vsrc src 0 dc 0 ac 1\nrsrc_p src outp 32.5\nvsrcn srcn 0 dc 0 ac -1\nrsrc_n srcn outn 32.5\nrload rfout 0 50\n"
        load = "v(rfout)"
        gain = "mag({load})^2/50/(4/(4*65))"
    deck = header + f"""
.include {CIRCUIT}/kotix_passives.sp
{ports}
xpassives rfin drv_inp drv_inn 0 drvp drvn 0 mainp mainn 0 outp outn 0 rfout 0 0 0 kotix_passives
.control
ac lin 1 {frequency} {frequency}
let g = {gain.format(load=load)}
let loss_db = -10*log10(g)
print loss_db
.endc
.end
"""
    return values(kit.run(f"* DR3 {network}\n" + deck, BUILD, f"dr3_{network}_{cap}_{int(frequency / 1e6)}")[0])["loss_db"]


def dr4_tap(corner="tt"):
    """Impedance at the output transformer's centre tap, 3.5 to 4.7 GHz, whole circuit."""
    deck = kit.corner_header(corner) + f"""
{WHOLE_CIRCUIT}iprobe 0 xkotix.tap_out dc 0 ac 1
xkotix rfin rfout vdd vddd 0 iref test 0 0 0 0 0 0 0 0 0 0 kotix
.control
ac lin 25 3.5g 4.7g
let z = mag(v(xkotix.tap_out))
meas ac tap_z_max max z
.endc
.end
"""
    return values(kit.run("* DR4 centre tap\n" + deck, BUILD, f"dr4_{corner}")[0])["tap_z_max"]


def dr2_stacks(corner):
    """Every stack's inner node against its CS's saturation voltage, whole circuit at rest."""
    devices = {"driver": "xdriver", "main": "xmain"}
    probes = []
    for stage, instance in devices.items():
        probes.append(f"print v(xkotix.xcore.{instance}.mid_p) @n.xkotix.xcore.{instance}.xcs_p.nsg13_lv_nmos[vdss]")
    deck = kit.corner_header(corner) + f"""
{WHOLE_CIRCUIT}xkotix rfin rfout vdd vddd 0 iref test 0 0 0 0 0 0 0 0 0 0 kotix
.control
op
""" + "\n".join(probes) + """
.endc
.end
"""
    log, _ = kit.run("* DR2 stacks\n" + deck, BUILD, f"dr2_{corner}")
    numbers = re.findall(r"(?m)^\S+\s*=\s*([-+0-9.eE]+)", log)
    if len(numbers) != 4:
        raise RuntimeError(f"dr2: expected four readings at {corner}, got {len(numbers)}")
    drain_driver, saturation_driver, drain_main, saturation_main = map(float, numbers)
    return {"driver": (drain_driver, saturation_driver), "main": (drain_main, saturation_main)}


def main():
    # one main side's peak against 1.2 times the 70 mA need, VCAS from the bias block
    for corner, vcas in (("tt", 1.139), ("ss_cold", 1.175)):
        peak, rest = dr1_main_side(corner, vcas)
        print(f"dr1_{corner}_peak_ma = {peak:.2f}")
        print(f"dr1_{corner}_rest_mid_v = {rest:.3f}")
    for corner in kit.corners():
        for stage, (drain, saturation) in dr2_stacks(corner).items():
            print(f"dr2_{corner}_{stage}_cs_drain_v = {drain:.3f}")
            print(f"dr2_{corner}_{stage}_cs_vdsat_v = {saturation:.3f}")
    for network in ("balun", "transformer"):
        for cap in ("wcs", "bcs"):
            for frequency in (1.8e9, 2.05e9, 2.3e9):
                print(f"dr3_{network}_{cap}_{frequency / 1e9:.2f}ghz_loss_db = {dr3_passive(network, frequency, cap):.3f}")
    print(f"dr4_tap_z_max_ohm = {dr4_tap():.3f}")


if __name__ == "__main__":
    main()
