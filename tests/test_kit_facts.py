"""Re-check, with ngspice, the kit facts the compiler relies on (small decks, seconds each)."""

import numpy as np

import pytest

from cotile.kits import get_kit
from cotile.sim import ngspice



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


def test_sky130_one_section_file_reads_as_the_whole_library_at_a_fraction_of_the_cost(tmp_path):
    """kits/sky130.section_library: the deck that names a section through a file holding it alone
    gets the same devices (the same drain currents, to the last printed digit) as through the
    kit's combined library, which ngspice 45 reads whole, every section's includes (measured
    2026-12-17: 6.3 against 0.29 CPU-s for one nfet)."""
    from cotile.kits import sky130 as S
    k = get_kit("sky130")
    lib = k.library("model")
    out = {}
    for how, path in (("whole", lib), ("section", S.section_library(lib, "ss", tmp_path))):
        deck = "\n".join(["* one section or the whole library", f".lib {path} ss", f".include {k.stdcell_path()}",
                          f"Vd d 0 {k.vdd_nom}", f"Vg g 0 {k.vdd_nom}", k.nfet("mn", "d", "g", "0", "0", 1.0, 0.5),
                          ".control", "op", "echo RESULT idn $&i(Vd)", ".endc", ".end"])
        r = ngspice.run_deck(how, tmp_path / how, deck, k)
        assert r.ok, r.log[-2000:]
        out[how] = (r.results["idn"], r.cpu)
    assert out["section"][0] == out["whole"][0]
    assert out["section"][1] < out["whole"][1] / 3
    with pytest.raises(Exception, match="no section"):
        S.section_library(lib, "nosection", tmp_path)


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


def test_sky130_xhigh_po_voltage_factor_bounded_in_the_card_copy(tmp_path):
    """The xhigh_po body's voltage factor turns negative past |V| Efac = 6.97 V (the kit as shipped:
    a 10 um strip at 150 V conducts backwards); the card copy bounds it at 0.5 (kit module), and
    at the circuit's own voltages both agree (at 25 C, where the card's TC factor is 1)."""
    k = get_kit("sky130")
    res = {}
    for mode in ("model", "card"):
        deck = "\n".join(["* xhigh voltage factor"] + k.model_lines("tt", tc_mode=mode, build=tmp_path) + [
            "V1 a 0 150", k.resistor("r1", "neg", "a", "0", "0", 10.0),
            "V2 b 0 0.5", k.resistor("r2", "neg", "b", "0", "0", 10.0), ".option temp=25",
            ".control", "op", "echo RESULT hi $&i(V1)", "echo RESULT lo $&i(V2)", ".endc", ".end"])
        r = ngspice.run_deck(f"vf_{mode}", tmp_path / f"vf_{mode}", deck, k)
        assert r.ok, r.log[-2000:]
        res[mode] = r.results
    assert res["model"]["hi"] > 0                       # current into the source: R < 0
    assert res["card"]["hi"] < 0                        # bounded: still a resistor
    assert res["card"]["lo"] == pytest.approx(res["model"]["lo"], rel=1e-9)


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


def test_sg13g2_short_nmos_leaks_least_and_mos_capacitor_leaks(tmp_path):
    """The lengths of the discharge switch, the custom logic and the power-down nMOS (kit
    module: logic_nl, dis_sw_l) rest on the lv nMOS's reverse short-channel effect: off-current
    at L = 0.15 um well below L = 0.5 um (ff, 42 C, Vds 0.1 V), with a lower on-resistance.  The
    MIM start-up capacitor (mos_cap_leaks) rests on the thin-oxide gate current of a 2 x 2 um
    MOS capacitor at VDD (ff, 37 C) being nA."""
    k = get_kit("sg13g2")
    assert k.logic_nl == 0.15 and k.dis_sw_l == 0.15 and k.mos_cap_leaks
    deck = "\n".join(["* lv nmos leakage"] + k.model_lines("ff") + [
        "Vd d 0 0.1", "Vg g 0 0", "Von gon 0 1.08", "Vr r 0 0.02", f"Vc c 0 {k.vdd_nom}",
        "Vs1 d a1 0", k.nfet("s1", "a1", "g", "0", "0", 0.15, 0.15),
        "Vs5 d a5 0", k.nfet("s5", "a5", "g", "0", "0", 0.15, 0.5),
        "Vo1 r b1 0", k.nfet("o1", "b1", "gon", "0", "0", 0.15, 0.15),
        "Vo5 r b5 0", k.nfet("o5", "b5", "gon", "0", "0", 0.15, 0.5),
        k.nfet("cap", "0", "c", "0", "0", 2.0, 2.0),
        ".control", "option temp=42", "op",
        "echo RESULT off15 $&i(Vs1)", "echo RESULT off50 $&i(Vs5)",
        "echo RESULT on15 $&i(Vo1)", "echo RESULT on50 $&i(Vo5)",
        "option temp=37", "op", "echo RESULT icap $&i(Vc)", ".endc", ".end"])
    r = ngspice.run_deck("leak", tmp_path / "leak", deck, k)
    assert r.ok, r.log[-2000:]
    res = r.results
    assert res["off15"] < 0.2 * res["off50"]          # measured 51 vs 709 pA
    assert res["on15"] > 2 * res["on50"]              # 4 vs 11 kOhm
    assert -res["icap"] > 1e-9                        # measured 6.3 nA in the oscillator


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_pelgrom_avt_of_the_kit_module_matches_its_mismatch_section(kit, tmp_path):
    """The offset sizing (analysis.ota.offset_sigma) reads MosFacts.avt.  Re-measure it: 100
    diode-connected devices of each flavour at 7.5 nA (weak inversion, as the OTA pair), one
    draw of the kit's Monte Carlo section (process + mismatch; on sky130 section mc also draws
    its active CD per instance, which adds little at these widths: test below).
    sigma(V_GS) sqrt(W L) must agree with the kit module's avt within 25 % (100 samples give
    the sigma to +-7 %, 1 sigma) at a small and a large gate area."""
    k = get_kit(kit)
    sizes = [(k.wmin * 2, 4.0), (2.0, 4.0), (4.0, 8.0)]
    n = 100
    lines = ["* A_VT probe"] + k.model_lines("tt", mc=True, build=tmp_path) + k.mc_seed_lines(3) + [f"Vdd vdd 0 {k.vdd_nom}"]
    for si, (w, l) in enumerate(sizes):
        for j in range(n):
            lines += [f"Ign{si}_{j} vdd gn{si}_{j} 7.5n", k.nfet(f"mn{si}_{j}", f"gn{si}_{j}", f"gn{si}_{j}", "0", "0", w, l),
                      f"Igp{si}_{j} gp{si}_{j} 0 7.5n", k.pfet(f"mp{si}_{j}", f"gp{si}_{j}", f"gp{si}_{j}", "vdd", "vdd", w, l)]
    lines += [".control", "op"]
    for si in range(len(sizes)):
        for j in range(n):
            lines += [f"echo RESULT n{si}_{j} $&v(gn{si}_{j})", f"echo RESULT p{si}_{j} $&v(gp{si}_{j})"]
    lines += [".endc", ".end"]
    r = ngspice.run_deck(f"avt_{kit}", tmp_path / "avt", "\n".join(lines), k)
    assert r.ok, r.log[-2000:]
    bad = []
    for flavour, facts in (("n", k.nfet_facts), ("p", k.pfet_facts)):
        for si, (w, l) in enumerate(sizes):
            v = np.array([r.results[f"{flavour}{si}_{j}"] for j in range(n)])
            avt = np.std(v, ddof=1) * 1e3 * (w * l) ** 0.5
            print(f"{kit} {flavour}fet {w} x {l}: A_VT {avt:.2f} mV um (kit module {facts.avt})")
            if abs(avt / facts.avt - 1) > 0.25:
                bad.append(f"{flavour}fet {w} x {l}: A_VT {avt:.2f} mV um, kit module says {facts.avt}")
    assert not bad, f"{kit}: " + "; ".join(bad)


def test_sg13g2_thick_oxide_devices_leak_far_less_than_the_lv_ones(tmp_path):
    """The reason the store's sg13g2 cell and output latch are thick oxide (cotile/kits/sg13g2.py,
    ThickOxFacts): off current at V_GS = 0, |V_DS| = 0.4 V, W = 0.15 um, ff 55 C.  Measured:
    lv pMOS 114 pA, hv pMOS 8.4 pA, hv nMOS < 1 fA (lv nMOS at L = 0.5: 1.43 nA)."""
    k = get_kit("sg13g2")
    t = k.thick
    lines = k.model_lines("ff") + k.thick_model_lines("ff")
    deck = "\n".join(["* off currents"] + lines + [
        "Vn dn 0 0.4", "Vp dp 0 -0.4", "Vhn dhn 0 0.4", "Vhp dhp 0 -0.4",
        k.nfet("ln", "dn", "0", "0", "0", k.wmin, 0.5), k.pfet("lp", "dp", "0", "0", "0", k.wmin, k.lmin),
        k.nfet_thick("hn", "dhn", "0", "0", "0", t.wmin, t.lmin_n), k.pfet_thick("hp", "dhp", "0", "0", "0", t.wmin, t.lmin_p),
        ".control", "option temp=55", "op", "echo RESULT ln $&i(Vn)", "echo RESULT lp $&i(Vp)",
        "echo RESULT hn $&i(Vhn)", "echo RESULT hp $&i(Vhp)", ".endc", ".end"])
    r = ngspice.run_deck("thick", tmp_path / "thick", deck, k)
    assert r.ok, r.log[-2000:]
    ln, lp, hn, hp = (abs(r.results[x]) for x in ("ln", "lp", "hn", "hp"))
    assert ln > 0.5e-9 and lp > 50e-12, (ln, lp)
    assert hp < lp / 8 and hp < 20e-12, (hp, lp)
    assert hn < 1e-13, hn


def _copy_errors(k, build, w, l, temp, n=100, seed=5):
    """Relative current error of n pMOS copies of a diode at the unit current (PTAT-scaled),
    one draw of the kit's Monte Carlo section (same seed: the same draw at every temperature)."""
    i_b = 15e-9 * (temp + 273.15) / 310.15
    lines = ["* pMOS copy spread"] + k.model_lines("tt", mc=True, build=build) + k.mc_seed_lines(seed) + [
        f".option temp={temp}", f"Vdd vdd 0 {k.vdd_nom}", f"Ib g 0 {i_b:.6g}", k.pfet("md", "g", "g", "vdd", "vdd", w, l)]
    for j in range(n):
        lines += [f"Vo{j} o{j} 0 0.15", k.pfet(f"mc{j}", f"o{j}", "g", "vdd", "vdd", w, l)]
    lines += [".control", "op"] + [f"echo RESULT i{j} $&i(Vo{j})" for j in range(n)] + [".endc", ".end"]
    r = ngspice.run_deck(f"copies_{w}_{temp:g}", build / f"copies_{w}_{temp:g}", "\n".join(lines), k)
    assert r.ok, r.log[-2000:]
    i = -np.array([r.results[f"i{j}"] for j in range(n)])
    return i / i.mean() - 1


def test_sky130_narrow_pfet_drift_and_wmatch(tmp_path):
    """pfet wmatch (analysis/mirror.py, docs/decisions.md 13): at the minimum width section mc's
    per-instance active-CD draw makes the copies' current errors change strongly between 37 and
    20 C (measured sigma 1.2 %); at wmatch the change is the Pelgrom one (~1/T, sigma 0.2 %).
    Fails if the kit stops doing this (wmatch could then go back to wmin) or if wmatch is not
    clear of it."""
    k = get_kit("sky130")
    l = 10.0
    drift = {}
    for w in (k.wmin, k.pfet_facts.wmatch):
        d20, d37 = _copy_errors(k, tmp_path, w, l, 20.0), _copy_errors(k, tmp_path, w, l, 37.0)
        drift[w] = float(np.std(d20 - d37, ddof=1) * 100)
        print(f"sky130 pfet W={w} L={l}: sigma of the error at 37 C {np.std(d37) * 100:.2f} %, of its change to 20 C {drift[w]:.3f} %")
    assert drift[k.wmin] > 0.6, drift
    assert drift[k.pfet_facts.wmatch] < 0.3, drift


def _spread(values):
    v = np.asarray(values, dtype=float)
    return float(np.std(v / v.mean(), ddof=1))


def test_sky130_m_fold_device_matches_as_its_copies(tmp_path):
    """A deck of copies (issue 12): the kit scales its Pelgrom sigma by 1/sqrt(mult), not by m, so
    an m-fold instance written with m alone takes one draw at the sigma of ONE copy.  kit.pfet /
    kit.nfet write mult=m beside m: sigma(I/m) must fall as 1/sqrt(m), as m copies on silicon.
    500 copies per kind (sigma to +-3 %: 1/sqrt(2) and 1 are told apart at > 3 sigma of the
    ratio), mismatch per device (section tt_mm in a die library), 15 nA per copy."""
    k = get_kit("sky130")
    n = 500
    lines = ["* m-fold copies"] + k.model_lines("tt", mc=True, build=tmp_path, draw="die", die=11) + k.mc_seed_lines(11, "die")
    lines += [f"Vdd vdd 0 {k.vdd_nom}", "Ibp gp 0 15n", k.pfet("mdp", "gp", "gp", "vdd", "vdd", 0.84, 20.0),
              "Ibn vdd gn 15n", k.nfet("mdn", "gn", "gn", "0", "0", 0.42, 10.0)]
    bare = k.pfet("X", "a", "b", "c", "d", 0.84, 20.0, 2).replace(" mult=2", "")   # m=2 as written before
    assert " mult=2" in k.pfet("X", "a", "b", "c", "d", 0.84, 20.0, 2) and "mult" not in bare
    for j in range(n):
        lines += [f"Vp1_{j} p1_{j} 0 0.15", k.pfet(f"p1_{j}", f"p1_{j}", "gp", "vdd", "vdd", 0.84, 20.0),
                  f"Vp2_{j} p2_{j} 0 0.15", k.pfet(f"p2_{j}", f"p2_{j}", "gp", "vdd", "vdd", 0.84, 20.0, 2),
                  f"Vb2_{j} b2_{j} 0 0.15", bare.replace("XX ", f"Xb2_{j} ").replace(" a b c d ", f" b2_{j} gp vdd vdd "),
                  f"Vn1_{j} vdd n1_{j} 0.3", k.nfet(f"n1_{j}", f"n1_{j}", "gn", "0", "0", 0.42, 10.0),
                  f"Vn8_{j} vdd n8_{j} 0.3", k.nfet(f"n8_{j}", f"n8_{j}", "gn", "0", "0", 0.42, 10.0, 8)]
    lines += [".control", "op"] + [f"echo RESULT {x}_{j} $&i(V{x}_{j})" for j in range(n) for x in ("p1", "p2", "b2", "n1", "n8")]
    lines += [".endc", ".end"]
    r = ngspice.run_deck("mfold", tmp_path / "mfold", "\n".join(lines), k)
    assert r.ok, r.log[-2000:]
    s = {x: _spread([r.results[f"{x}_{j}"] for j in range(n)]) for x in ("p1", "p2", "b2", "n1", "n8")}
    print("sky130 sigma of I/m: " + ", ".join(f"{x} {v * 100:.2f} %" for x, v in s.items()))
    assert 0.6 < s["p2"] / s["p1"] < 0.85, s             # 1/sqrt(2) = 0.71 (500 copies: +-0.03)
    assert s["b2"] / s["p1"] > 0.85, s                   # m alone: one draw, the sigma of one copy
    assert 0.27 < s["n8"] / s["n1"] < 0.44, s            # 1/sqrt(8) = 0.35 (the PTAT core's M2)


def test_sky130_process_per_die_and_per_device(tmp_path):
    """docs/decisions.md 18.  Per die (draw 'die'): the kit's process statistics drawn once per
    sample: two identical devices in one deck stay identical (mismatch off), the xhigh_po sheet value
    spreads from die to die by the kit's 4 %.  Per device (the kit's section mc as ngspice runs it):
    the xhigh_po sheet value does not spread at all (GAUSS(0, rel, 1) around 0), and identical pfets
    in one deck differ (their active CD is drawn per device)."""
    k = get_kit("sky130")

    def deck(draw, seed):
        lines = ["* process draw"] + k.model_lines("tt", mc=True, build=tmp_path, draw=draw, die=seed) + \
            k.mc_seed_lines(seed, draw) + [".param mismatch_factor=0", f"Vs s 0 {k.vdd_nom}", "Vg g 0 1.0"]
        for j in range(2):
            lines += [f"Vr{j} a{j} 0 1", k.resistor(f"r{j}", "neg", f"a{j}", "0", "0", 50.0),
                      f"Vd{j} d{j} 0 0.15", k.pfet(f"p{j}", f"d{j}", "g", "s", "s", 0.42, 10.0)]
        lines += [".control", "op"] + [f"echo RESULT {x}{j} $&i(V{x}{j})" for j in range(2) for x in ("r", "d")]
        r = ngspice.run_deck(f"{draw}{seed}", tmp_path / f"{draw}{seed}", "\n".join(lines + [".endc", ".end"]), k)
        assert r.ok, r.log[-2000:]
        return r.results
    dies = [deck("die", s) for s in range(1, 13)]
    for d in dies:
        assert d["r0"] == d["r1"] and d["d0"] == d["d1"], d
    r_spread = _spread([d["r0"] for d in dies])
    assert 0.02 < r_spread < 0.07, r_spread               # the kit's sheet sigma 4 % (12 dies)
    assert deck("die", 3) == dies[2]                      # the same die from the same seed
    devs = [deck("device", s) for s in (1, 2, 3)]
    assert len({d["r0"] for d in devs}) == 1              # no sheet spread in section mc
    assert all(d["d0"] != d["d1"] for d in devs)          # per-device process draw
    print(f"xhigh_po sheet spread per die {r_spread * 100:.2f} %; per device: none")


# ------------------------------------------------------------------ sky130: narrowed FET bins
def _bins_deck(k, build, tstop="4n"):
    """Devices on bin edges (L 0.18, W 1.0 and 0.55: two cards meet there), long ones, a mirror
    with m and mult, and two standard cells, in a short transient."""
    return "\n".join(["* narrowed bins"] + k.model_lines("tt", build=build) + [
        f"Vdd vdd 0 {k.vdd_nom}", f"Va a 0 PULSE(0 {k.vdd_nom} 0.5n 0.1n 0.1n 1n 2n)",
        k.nfet("m1", "d1", "a", "0", "0", 1.0, 0.18), k.nfet("m2", "d1", "a", "0", "0", 0.55, 0.5),
        k.pfet("m3", "d1", "d1", "vdd", "vdd", 0.84, 20.0, 2), k.nfet("m4", "d2", "a", "0", "0", 0.42, 10.0, 8),
        "Rl d2 vdd 100k", "X1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1", "X2 y a 0 0 vdd vdd z sky130_fd_sc_hd__nand2_1",
        ".control", "tran 10p " + tstop, "wrdata wave.txt v(d1) v(d2) v(y) i(Vdd)", ".endc", ".end"])


def test_sky130_narrowed_bins_run_the_same_wave_with_less_expansion(tmp_path):
    """sky130_bins: the deck run through libraries whose FET cards are narrowed to the bins its
    devices use gives the same wave, byte for byte, as the whole models_fet.spice (sizes on bin
    edges included); deck.cir stays the rendered deck, run.cir is what ran."""
    import copy
    from cotile.kits.base import Kit
    k = get_kit("sky130")
    deck = _bins_deck(k, tmp_path)
    whole = copy.copy(k)
    whole.run_text = lambda d, f: Kit.run_text(whole, d, f)        # the kit's own models_fet.spice
    a = ngspice.run_deck("whole", tmp_path / "whole", deck, whole)
    b = ngspice.run_deck("narrow", tmp_path / "narrow", deck, k)
    assert a.ok and b.ok, (a.log[-1500:], b.log[-1500:])
    assert not (tmp_path / "whole" / "run.cir").exists()
    assert (tmp_path / "narrow" / "deck.cir").read_text() == deck
    ran = (tmp_path / "narrow" / "run.cir").read_text()
    assert ran != deck and "/bins/" in ran
    assert (tmp_path / "whole" / "wave.txt").read_bytes() == (tmp_path / "narrow" / "wave.txt").read_bytes()


def test_sky130_a_dropped_bin_is_an_error_not_another_bin(tmp_path):
    """Deliberate test bug on a copy: a 4 x 4 um nfet added to the text run after its library was
    narrowed for the deck without it (no other device of the deck is near that bin); ngspice then
    finds no card for it and stops, it does not take another bin quietly."""
    from cotile.kits import sky130_bins as B
    k = get_kit("sky130")
    folder = tmp_path / "cut"
    folder.mkdir()
    ran = B.run_text(_bins_deck(k, tmp_path), folder).replace("Rl d2 vdd 100k", "Rl d2 vdd 100k\n" + k.nfet("m9", "d2", "a", "0", "0", 4.0, 4.0))
    r = ngspice.run_deck("cut", folder, ran, k)
    assert not r.ok
    assert "modelname" in r.log.lower(), r.log[-1500:]


def test_sky130_bins_keep_every_card_that_could_fit():
    from cotile.kits import sky130_bins as B
    assert B.number("420000u") == pytest.approx(0.42) and B.number("10") == 10 and B.number("1e+06u") == pytest.approx(1.0)
    assert B.number("{w}") is None and B.number("wx") is None and B.number("2meg") == 2e6
    card = (1.8e-07, 2.5e-07, 1e-06, 3e-06)
    assert B.fits(card, 0.18, 1.0) and B.fits(card, 0.25, 3.0)         # both edges belong to both cards
    assert not B.fits(card, 0.15, 1.0) and not B.fits(card, 0.18, 0.55) and not B.fits(card, 0.3, 1.0)
    models = "\n".join([".subckt dev d g s b", ".param l=1 w=1", "Mdev d g s b m l={l} w={w}",
                        ".model m.0 nmos", "+ lmin=1.5e-07 lmax=1.8e-07 wmin=4.2e-07 wmax=1e-06", "+ vth0=0.5",
                        ".model m.1 nmos", "+ lmin=1.8e-07 lmax=2.5e-07 wmin=4.2e-07 wmax=1e-06", "+ vth0=0.6",
                        ".ends", ".subckt other d g s b", ".model o.0 nmos lmin=1e-6 lmax=2e-6 wmin=1e-6 wmax=2e-6", ".ends", ""])
    subs = B.fet_subckts(models)
    assert subs == {"dev", "other"}
    one = B.narrow(models, {"dev": {(0.15, 0.42)}})
    assert "m.0" in one and "m.1" not in one and "vth0=0.6" not in one and "o.0" in one   # other: untouched
    edge = B.narrow(models, {"dev": {(0.18, 0.5)}})
    assert "m.0" in edge and "m.1" in edge
    # sizes: only the cells the deck instantiates; an unreadable size or nf != 1 keeps every card
    lib = ".subckt cell_a a y\nX0 y a 0 0 dev w=420000u l=150000u\n.ends\n.subckt cell_b a y\nX0 y a 0 0 dev w=5 l=5\n.ends\n"
    top = "X1 a y cell_a\nX2 p q r s dev L=10 W=0.42 m=8 mult=8\n"
    assert B.instance_sizes([top, lib], subs) == {"dev": {(0.15, 0.42), (10.0, 0.42)}}
    assert B.instance_sizes([top + "X3 p q r s dev L={lx} W=1\n", lib], subs) == {"dev": None}
    assert B.instance_sizes([top + "X3 p q r s dev L=1 W=1 nf=2\n", lib], subs) == {"dev": None}
    assert B.instance_sizes([top.replace("X1 a y cell_a", "X1 a y cell_b"), lib], subs) == {"dev": {(5.0, 5.0), (10.0, 0.42)}}
    assert B.instance_sizes([top.replace("L=10 W=0.42", "L = 10 W= 0.42"), lib], subs) == {"dev": {(0.15, 0.42), (10.0, 0.42)}}


def test_sky130_a_library_with_a_relative_include_is_run_as_it_is(tmp_path):
    """A library copied elsewhere must read the same files: one that includes by a relative path
    (the kit's combined library) is not narrowed, and the deck runs it unchanged."""
    from cotile.kits import sky130_bins as B
    k = get_kit("sky130")
    deck = f".lib {k.library('model')} tt\nXm d g s b sky130_fd_pr__nfet_01v8 L=1 W=1\n.end\n"
    assert B.run_text(deck, tmp_path) == deck
