"""Known-answer tests of the extraction's finger merge (scripts/reduce_extraction.py)."""

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("reduce_extraction", ROOT / "scripts" / "reduce_extraction.py")
reduce_extraction = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reduce_extraction)

CASE = ROOT / "tests" / "cases" / "extraction" / "fingers.spice"


def mos_lines(lines):
    return [line for line in lines if line and " sg13_hv_nmos " in line]


def test_fingers_merge_by_nets_and_geometry():
    lines, instances, fingers = reduce_extraction.reduce(CASE.read_text())
    mos = mos_lines(lines)
    assert fingers == 6
    assert instances == 3
    counts = sorted(float(line.split("m=")[-1]) for line in mos)
    # X0, X1 and X4 are one device three times over (X1 drawn the other way round);
    # X2 and X3 are one device with the wider source, X5 has its own gate net
    assert counts == [1, 2, 3]


def test_a_reversed_finger_keeps_its_areas_with_its_terminal():
    lines, _, _ = reduce_extraction.reduce(CASE.read_text())
    (pair,) = [line for line in mos_lines(lines) if line.endswith("m=2")]
    fields = pair.split()
    params = dict(token.split("=") for token in fields[6:])
    # the terminal with the 3.4p area is s, whichever way the finger was drawn
    area = {fields[1]: params["ad"], fields[3]: params["as"]}
    assert area["s"] == "3.4p"
    assert area["d"] == "1.9p"


def test_everything_but_mos_passes_unchanged():
    lines, _, _ = reduce_extraction.reduce(CASE.read_text())
    text = "\n".join(lines)
    assert "X6 d s vss rsil l=10u w=0.5u" in text
    assert "C0 d vss 12.5f" in text
    assert "C1 g s 3.25f" in text
