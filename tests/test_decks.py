"""Known-answer tests of the deck helpers in kotix.kit."""

import pytest

from kotix import kit


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture
def top(tmp_path):
    write(tmp_path, "block_a.sp", ".subckt block_a x y\nr1 x y 1k\n.ends block_a\n")
    write(tmp_path, "block_b.sp", "* b\n.SUBCKT Block_B x y\nr1 x y 2k\n.ends\n")
    return write(tmp_path, "top.sp", "* top\n\n.include block_a.sp\n.include block_b.sp\n\n"
                                     ".subckt top x y\nxa x y block_a\nxb x y block_b\n.ends top\n")


# Upper levels

def test_upper_levels_drops_what_the_netlist_brings(top):
    text = kit.upper_levels(".subckt BLOCK_B x y\nr1 x y 3k\n.ends\n", top)
    assert text == (f"* top\n\n.include {top.parent / 'block_a.sp'}\n\n"
                    ".subckt top x y\nxa x y block_a\nxb x y block_b\n.ends top\n")


def test_upper_levels_keeps_every_block_for_an_unrelated_netlist(top):
    text = kit.upper_levels("r1 a b 1k\n", top)
    assert f".include {top.parent / 'block_a.sp'}" in text
    assert f".include {top.parent / 'block_b.sp'}" in text


def test_upper_levels_fails_on_a_missing_include(top):
    (top.parent / "block_b.sp").unlink()
    with pytest.raises(OSError):
        kit.upper_levels("", top)


# The whole circuit

def test_circuit_around_a_core(tmp_path):
    core = write(tmp_path, "core.spice", "* extracted\n.subckt kotix_core inp inn\nr1 inp inn 1\n.ends kotix_core\n")
    text = kit.circuit(core)
    assert text.startswith(f".include {core}\n")
    assert "kotix_core.sp" not in text
    for block in ("kotix_driver.sp", "kotix_main.sp", "kotix_bias.sp", "kotix_detector.sp", "kotix_mux.sp"):
        assert f".include {kit.TOP.parent / block}" in text
    assert ".subckt kotix rfin rfout" in text
    assert kit.circuit() == f".include {kit.TOP}\n"


def test_circuit_fails_on_a_missing_or_wrong_core(tmp_path):
    with pytest.raises(kit.SimulationError):
        kit.circuit(tmp_path / "absent.spice")
    with pytest.raises(kit.SimulationError):
        kit.circuit(write(tmp_path, "other.spice", ".subckt kotix_main a b\n.ends\n"))


def test_with_circuit_replaces_the_one_include():
    deck = "* bench\n.include ../circuit/kotix.sp\nr1 a 0 1\n.end\n"
    assert kit.with_circuit(deck, ".include core.sp\n.include top.sp\n", "bench") == (
        "* bench\n.include core.sp\n.include top.sp\nr1 a 0 1\n.end\n")
    with pytest.raises(kit.SimulationError):
        kit.with_circuit("* bench\nr1 a 0 1\n", ".include core.sp", "bench")
    with pytest.raises(kit.SimulationError):
        kit.with_circuit(deck + ".include ../circuit/kotix.sp\n", ".include core.sp", "bench")


def test_bench_deck_sets_parameters_and_control(tmp_path):
    template = write(tmp_path, "bench.sp", "* bench\n.include ../circuit/kotix.sp\n.param t_up = 200n\n"
                                           ".control\nrun\n.endc\n.end\n")
    text = kit.bench_deck(template, "h.spice", "n.spice", "t.sp", {"t_up": "1n"}, ".control\nwrite x.raw\n.endc")
    assert text == ("* bench\n.include h.spice\n.include n.spice\n.include t.sp\n.param t_up = 1n\n"
                    ".control\nwrite x.raw\n.endc\n.end\n")
    with pytest.raises(kit.SimulationError):
        kit.bench_deck(template, "h.spice", "n.spice", "t.sp", {"t_down": "1n"}, ".control\n.endc")
