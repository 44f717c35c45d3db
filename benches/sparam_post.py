"""Figures of the sparam bench: band gain, Rollett K and |Delta|, node impedance peaks.

With --core (the core bench) there are no node impedances to read."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from kotix import measure  # noqa: E402

BAND = {"gain_1800_db": 1.8e9, "gain_2050_db": 2.05e9, "gain_2300_db": 2.3e9}


def complex_columns(path, names):
    columns = measure.read_wrdata_complex(path, names)
    return columns.pop("x"), columns


def main(folder, nodes=True):
    frequency, s = complex_columns(os.path.join(folder, "sparam.txt"), ["s11", "s12", "s21", "s22"])
    for name, point in BAND.items():
        if not frequency.min() <= point <= frequency.max():
            raise measure.MeasureError(f"{point:g} Hz is outside the sweep")
        gain = np.interp(point, frequency, 20 * np.log10(np.abs(s["s21"])))
        print(f"{name} = {gain:.3f}")
    k, delta = measure.rollett(s["s11"], s["s12"], s["s21"], s["s22"])
    print(f"k_min = {k.min():.4f}")
    print(f"k_min_at_ghz = {frequency[np.argmin(k)] / 1e9:.3f}")
    print(f"delta_max = {delta.max():.4f}")
    for node in ("vdd", "vbmain", "vcas") if nodes else ():
        points, z = complex_columns(os.path.join(folder, f"z_{node}.txt"), ["z"])
        magnitude = np.abs(z["z"])
        print(f"z_{node}_peak_ohm = {magnitude.max():.3f}")
        print(f"z_{node}_peak_ghz = {points[np.argmax(magnitude)] / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), nodes="--core" not in sys.argv[1:])
    except measure.MeasureError as error:
        print(f"sparam_post: {error}", file=sys.stderr)
        sys.exit(1)
