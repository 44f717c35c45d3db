"""make testmode: the tester sequence at typical, with each state's reading against its production limit."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kotix import kit  # noqa: E402

READINGS = [("iq_drv_ua", "uA", "iq_drv"), ("iq_main_ua", "uA", "iq_main"), ("vcas_v", "V", "vcas"),
            ("vb_main_v", "V", "vb_main"), ("vdet_v", "V", "vdet"), ("vdref_v", "V", "vdref")]


def main(corner="tt"):
    if not (ROOT / "build/cosim/kotix_seq_cosim.so").is_file():
        sys.exit("testmode: build/cosim/kotix_seq_cosim.so is missing; run make cosim")
    title, body = (ROOT / "benches/testmode.sp").read_text().split("\n", 1)
    deck = title + "\n" + kit.corner_header(corner) + body.replace("$ROOT", str(ROOT))
    log, _ = kit.run(deck, ROOT / "build/testmode", f"testmode_{corner}")
    found = {match[1].lower(): float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    limits = {match[1]: float(match[2]) for match in re.finditer(r"(\w+_(?:min|max))=([-+0-9.eE]+)", body)}
    print(f"Test mode at {corner}, schematic")
    print(f"{'state':10} {'reading':>10}  {'unit':4} {'limits':>16}")
    for name, unit, key in READINGS:
        if name not in found:
            sys.exit(f"testmode: the deck printed no {name}")
        if key in ("vdet", "vdref"):
            low, high = limits[f"{key}_drop_min"], limits[f"{key}_drop_max"]
            bounds = f"VDD-{high:g} .. VDD-{low:g}"
        else:
            bounds = f"{limits[key + '_min']:g} .. {limits[key + '_max']:g}"
        print(f"{key.upper():10} {found[name]:10.4g}  {unit:4} {bounds:>16}")
    print(f"states outside their limits: {found['fails']:g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "tt")
