"""Re-check, with ngspice, the kit facts the compiler relies on (small decks, seconds each)."""
import shutil

import pytest

from cotile.kits import get_kit
from cotile.sim import ngspice

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


def _id(kit, corner, build):
    k = get_kit(kit)
    lines = k.model_lines(corner, build=build) if kit == "sky130" else k.model_lines(corner)
    v = k.vdd_nom
    deck = "\n".join(["* corner probe"] + lines + [
        f"Vd d 0 {v}", f"Vg g 0 {v}", f"Vdp dp 0 0", f"Vgp gp 0 0", f"Vs s 0 {v}",
        k.nfet("mn", "d", "g", "0", "0", 1.0, 0.5), k.pfet("mp", "dp", "gp", "s", "s", 1.0, 0.5),
        ".control", "op", "echo RESULT idn $&i(Vd)", "echo RESULT idp $&i(Vdp)", ".endc", ".end"])
    r = ngspice.run_deck(f"{kit}_{corner}", build / f"{kit}_{corner}", deck, k)
    assert r.ok, r.log[-2000:]
    return -r.results["idn"], r.results["idp"]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_skewed_corners_do_what_their_names_say(kit, tmp_path):
    n_tt, p_tt = _id(kit, "tt", tmp_path)
    n_snfp, p_snfp = _id(kit, "snfp", tmp_path)
    n_fnsp, p_fnsp = _id(kit, "fnsp", tmp_path)
    assert n_snfp < n_tt < n_fnsp
    assert p_fnsp < p_tt < p_snfp


def test_sky130_xhigh_po_tc_lost_in_model_and_restored_in_card_mode(tmp_path):
    k = get_kit("sky130")
    res = {}
    for mode in ("model", "card"):
        deck = "\n".join(["* xhigh tc"] + k.model_lines("tt", tc_mode=mode, build=tmp_path) + [
            "V1 a 0 0.1", k.resistor("r1", "neg", "a", "0", "0", 50.0),
            ".control", "foreach t 20 42", " option temp=$t", " op", " echo RESULT r@$t $&i(V1)", "end",
            ".endc", ".end"])
        r = ngspice.run_deck(mode, tmp_path / mode, deck, k)
        assert r.ok, r.log[-2000:]
        tc = (r.results["r@20"] / r.results["r@42"] - 1) / 22 * 1e6     # R ~ 1/I
        res[mode] = tc
    assert abs(res["model"]) < 50            # the shipped model: TC lost
    assert -2800 < res["card"] < -2000       # the card's own tc1 = -2.47e-3


def test_sg13g2_rppd_positive_rhigh_negative(tmp_path):
    k = get_kit("sg13g2")
    deck = "\n".join(["* res tc"] + k.model_lines("tt") + [
        "V1 a 0 0.1", k.resistor("r1", "neg", "a", "0", "0", 20.0),
        "V2 b 0 0.1", k.resistor("r2", "pos", "b", "0", "0", 80.0),
        ".control", "foreach t 20 42", " option temp=$t", " op",
        " echo RESULT n@$t $&i(V1)", " echo RESULT p@$t $&i(V2)", "end", ".endc", ".end"])
    r = ngspice.run_deck("res", tmp_path / "res", deck, k)
    assert r.ok, r.log[-2000:]
    tcn = (r.results["n@20"] / r.results["n@42"] - 1) / 22 * 1e6
    tcp = (r.results["p@20"] / r.results["p@42"] - 1) / 22 * 1e6
    assert -2600 < tcn < -2000 and 100 < tcp < 220
