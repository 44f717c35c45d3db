"""Known-answer tests of the ramp's save list (benches/save_terminals.py)."""

import importlib.util
import pathlib

import pytest

from kotix import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("save_terminals", ROOT / "benches" / "save_terminals.py")
save_terminals = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(save_terminals)

LISTING = (
    "\t* run at tt\n\n"
    "   952 : n.xk.xcore.x0.nsg13_hv_nmos xk.outn xk.xcore.xmain_cgg_n xk.xcore.xmain_mid_n vss "
    "xk.xcore.x0:sg13g2_hv_nmos_psp w= 1e-05 l= 6e-07 mult= 192\n"
    "   417 : n.xk.xcore.x11.nsg13_lv_nmos xk.xcore.xmain_mid_n xk.mainn 0 vss "
    "xk.xcore.x11:sg13g2_lv_nmos_psp w= 5e-06 l= 1.3e-07\n"
    "  1151 : n.xk.xrf.nr1 xk.drvp 0 xk.fb xk.dt xk.xrf:rmod_rsil l= 8.6e-05 w= 2e-06\n"
    "  2930 : vvdd vdd_src 0 1.8\n"
)


def test_every_terminal_once_without_ground():
    assert save_terminals.terminals(LISTING) == ["vss", "xk.mainn", "xk.outn", "xk.xcore.xmain_cgg_n",
                                                 "xk.xcore.xmain_mid_n"]


def test_script_sets_the_deck_variable(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING)
    script = tmp_path / "terminals.sp"
    save_terminals.main(str(listing), str(script))
    assert script.read_text() == ("*ng_script\n.control\n"
                                  "set mos_terminals = ( vss xk.mainn xk.outn xk.xcore.xmain_cgg_n xk.xcore.xmain_mid_n )\n"
                                  ".endc\n")


@pytest.mark.parametrize("text", [None, "", "   417 : n.xk.x1.nm d g s b xk.x1:sg13g2_lv_nmos_psp w= 5e-06\n",
                                  "  1151 : n.xk.xrf.nr1 a 0 b c xk.xrf:rmod_rsil l= 8.6e-05\n"])
def test_a_missing_or_garbled_listing_leaves_no_script(tmp_path, text):
    listing = tmp_path / "listing.txt"
    if text is not None:
        listing.write_text(text)
    script = tmp_path / "terminals.sp"
    script.write_text("*ng_script\n.control\nset mos_terminals = ( stale )\n.endc\n")
    with pytest.raises(measure.MeasureError):
        save_terminals.main(str(listing), str(script))
    assert not script.exists()


def test_a_list_too_long_for_ngspice_is_refused():
    nodes = [f"xk.xcore.node_{index}" for index in range(1000)]
    with pytest.raises(measure.MeasureError):
        save_terminals.script(nodes)
