"""make testmode: the tester sequence at typical, with each state's reading against its production limit."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kotix import kit  # noqa: E402

DECK = ROOT / "benches" / "testmode.sp"

# state, reading printed by the deck, unit, its limit's name in the deck
READINGS = [("OFF", "idd_off_ma", "mA", "idd_off"), ("DRV_OFF", "drv_step_ma", "mA", "drv_step"),
            ("MAIN_OFF", "main_step_ma", "mA", "main_step"), ("VCAS", "vcas_v", "V", "vcas"),
            ("IQ_DRV", "iq_drv_ua", "uA", "iq_drv"), ("IQ_MAIN", "iq_main_ua", "uA", "iq_main"),
            ("VB_MAIN", "vb_main_v", "V", "vb_main"), ("DET-DREF", "det_zero_mv", "mV", "det_zero"),
            ("VDD-DREF", "vdref_drop_v", "V", "vdref_drop")]


def deck_limits():
    """{limit name: (min, max)} of each reading, as the deck sets them."""
    text = DECK.read_text()
    found = {name: float(value) for name, value in re.findall(r"(\w+_(?:min|max))=([-+0-9.eE]+)", text)}
    missing = [key + end for *_, key in READINGS for end in ("_min", "_max") if key + end not in found]
    if missing:
        raise SystemExit(f"testmode: {DECK} sets no {', '.join(missing)}")
    return {key: (found[key + "_min"], found[key + "_max"]) for *_, key in READINGS}


def main(corner="tt"):
    if not (ROOT / "build/cosim/kotix_seq_cosim.so").is_file():
        sys.exit("testmode: build/cosim/kotix_seq_cosim.so is missing; run make cosim")
    title, body = DECK.read_text().split("\n", 1)
    deck = title + "\n" + kit.corner_header(corner) + body.replace("$ROOT", str(ROOT))
    log, _ = kit.run(deck, ROOT / "build/testmode", f"testmode_{corner}")
    found = {match[1].lower(): float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    limits = deck_limits()
    print(f"Test mode at {corner}, schematic")
    print(f"{'state':10} {'reading':>10}  {'unit':4} {'limits':>16}")
    for state, name, unit, key in READINGS:
        if name not in found:
            sys.exit(f"testmode: the deck printed no {name}")
        bounds = f"{limits[key][0]:g} .. {limits[key][1]:g}"
        print(f"{state:10} {found[name]:10.4g}  {unit:4} {bounds:>16}")
    print(f"states outside their limits: {found['fails']:g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "tt")
