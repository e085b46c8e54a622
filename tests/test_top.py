"""The subsystem `top` (store + oscillator) and its top-level bench (cotile/top.py).

Fast: the netlist (no source or ideal element, dout[7:0] on the oscillator's code pins, the
planted fault crosses exactly two wires).  Slow (ngspice): the short form of the bench on
each kit, schematic view, tt only (calibration + one subsystem transient + the planted
fault); `make top` runs tt, ss, ff and, on sky130, the extracted views.  CPU cost measured
in the docstring of test_top_bench_short_form."""
import re

import pytest

from cotile.blocks.top import osc_code_nets, render_top
from cotile.kits import get_kit



def _instances(text):
    body = text[text.index(".subckt top"):text.index(".ends top")]
    body = body.replace("\n+", " ")
    return {ln.split()[0]: ln.split()[1:] for ln in body.splitlines() if ln.startswith("X")}


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_top_netlist_wires_dout_low_byte_to_the_ladder_code(kit_name):
    kit = get_kit(kit_name)
    text = render_top(kit)
    inst = _instances(text)
    assert set(inst) == {"Xstore", "Xosc"}
    # no source, no controlled source, no behavioural element, no ideal C/R in the subsystem
    body = text[text.index(".subckt top"):text.index(".ends top")]
    assert not re.search(r"^[VIEGFHBCRL]\w*\s", body, re.M | re.I)
    st, osc = inst["Xstore"], inst["Xosc"]
    assert st[-1] == "store_16x16" and osc[-1] == "osc"
    # store pins: ... a0..a3 dout0..dout15 ; osc pins: vdd vss en code0..7 out
    dout = st[-17:-1]
    assert dout == [f"code{b}" for b in range(8)] + [f"chk{b}" for b in range(8)]
    assert osc[3:11] == dout[:8]
    assert osc[0] == st[0] == "vdd"       # the latches and the oscillator share the always-on supply


def test_top_fault_is_a_patched_copy_that_crosses_the_two_msb_wires_only():
    from cotile import fault_patches as fp
    kit = get_kit("sky130")
    text = render_top(kit)
    patched = fp.CODE_SWAP_MSB.apply(text)
    assert fp.is_patched(patched, "code_swap_msb") and not fp.is_patched(text, "code_swap_msb")
    assert patched.startswith("* DELIBERATE TEST BUG")
    good, bad = _instances(text)["Xosc"], _instances(patched)["Xosc"]
    diff = [k for k, (a, b) in enumerate(zip(good, bad)) if a != b]
    assert diff == [9, 10] and bad[9] == "code7" and bad[10] == "code6"
    # the bench reads the wiring from the netlist it ran
    assert osc_code_nets(text) == [f"code{b}" for b in range(8)]
    assert osc_code_nets(patched)[6:] == ["code7", "code6"] and osc_code_nets(patched)[:6] == osc_code_nets(text)[:6]
    with pytest.raises(ValueError):
        osc_code_nets(text.replace("Xosc ", "Xoscx "))
    # a patch that no longer applies fails loudly: applying it twice finds no code6 code7 pair
    with pytest.raises(fp.PatchError):
        fp.CODE_SWAP_MSB.apply(patched)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_top_bench_short_form(kit_name):
    """tt, schematic, the trimmed 4 x 16 store (the store's CI form trims its array too; make top
    runs 16 x 16): the word goes through loader, array and latches to the ladder, the oscillator
    runs within the f_trim limit on it, and the crossed MSB wires are caught by both the bit
    check and the frequency.  In CI on every run; the calibration is read again from
    tests/test_benches.py's run of the same deck (top.benches_calibration), else run here.
    Cost (ngspice CPU-s, one thread per deck, 2026-12-17, docs/top.md "Cost of the CI form"):
    before issue 34, quiet, sky130 calibration 24, phase 1 135 + 124 (fault), phase 2 24 + 21:
    6.0 CPU-min; sg13g2 43, 233 + 235, 31 + 30: 9.6.  After, `taskset -c 4,5 COTILE_JOBS=2
    pytest -s tests/test_top.py -k short_form` on a loaded machine, the flow's own calibration:
    sky130 57-62, 326-368 for both phase-1 decks, 95-98: 8.0-9.0 CPU-min; sg13g2 67-86, 688, 112:
    14.8; before/after of decks run side by side on one core: phase 1 0.74x (sky130) and
    0.68-0.69x (sg13g2), phase 2 0.84x / 0.74x, own calibration 0.81x / 0.79x; on a quiet
    machine about 3.8 + 6.1 CPU-min with the calibration read again (an estimate from the
    pairs)."""
    from cotile import top, unmet
    res = top.run_flow(kit_name, form="ci")     # spec/conditions.toml [top.forms.ci]
    e = res["top"]["schematic"]["tt"]
    assert e.get("samples"), e.get("error")
    print(top.summary(res))
    f = res["fault"]
    # the rows of this bench (docs/top.md, Checks): the bits through loader, dout and the ladder's
    # switch gates; the hand-over levels; the frequency; and the planted fault, which the bit check
    # and the frequency must each catch while the fault-free run passes
    ref_ok = bool(f["reference_passes"])
    verdicts = {("bits", "tt"): bool(e["bits_ok"]), ("handover", "tt"): bool(e["levels_valid"]),
                ("f_trim", "tt"): bool(e["f_ok"]),
                ("fault:code_swap_msb:bits", None): bool(f["caught_by_bits"]) and ref_ok,
                ("fault:code_swap_msb:frequency", None): bool(f["caught_by_f"]) and ref_ok}
    problems = unmet.reconcile(kit_name, "top", "schematic", verdicts)
    assert not problems, "\n".join(problems) + f"\nf error {e['err_pct']} % (limit +-{res['f_trim_limit_pct']} %); fault {f}"


def test_top_calibration_reads_the_benches_run_only_when_it_is_the_same_deck_on_the_same_netlist(tmp_path, monkeypatch):
    """top.benches_calibration on planted folders (no ngspice): the benches' run of a corner is
    read again only if its deck is byte for byte the one the top flow would run, results.json
    carries the fingerprint of the netlist compiled now and the code read again, and deck, wave
    and results.json were written in that order; any one of these off, or a view other than
    the schematic, or results.json missing or garbled: None (the flow runs its own)."""
    import json
    import os
    from types import SimpleNamespace
    from cotile import characterise, top
    from cotile.signoff import flow as signoff_flow
    from cotile.sim import benches

    kit = get_kit("sky130")
    build = tmp_path / "build"
    (build / "netlist").mkdir(parents=True)
    signoff = build / "netlist" / "osc.sp"
    signoff.write_text("* the signed-off netlist\n")
    ctx = benches.Ctx(kit, build, build / "netlist" / "osc_bench.sp", build / "netlist" / "osc_split.sp", "model",
                      netlist_signoff=signoff)
    view = SimpleNamespace(name="schematic", ctx=ctx)
    folder = build / "sim" / "cal" / "cal_tt"
    folder.mkdir(parents=True)
    deck = "* the calibration deck\ntran 10n 100u\n"
    plan = ([(0.0, 1.8, 64, 4), (50e-6, 1.8, 192, 1)], 100e-6)

    def read(run, p):       # stand-in for the wave's reading: the code the planted wave holds
        assert run.folder == folder and p is plan
        return dict(ok=True, code=int((run.folder / "wave.txt").read_text()), n_exact=88.2, t1=20e-6, t2=40e-6)
    monkeypatch.setattr(characterise, "_cal_result", read)

    def plant(code_in_wave=88, code_in_results=88, sha=None, order=(1, 2, 3)):
        (folder / "deck.cir").write_text(deck)
        (folder / "wave.txt").write_text(str(code_in_wave))
        res = build / "results.json"
        res.write_text(json.dumps(dict(netlist_sha256=sha or signoff_flow.fingerprint(signoff.read_text()),
                                       calibration=dict(tt=dict(ok=True, code=code_in_results)))))
        for f, t in zip((folder / "deck.cir", folder / "wave.txt", res), order):
            os.utime(f, (1e9 + t, 1e9 + t))

    case = ("cal_schematic_tt", tmp_path / "top", deck)
    plant()
    r = top.benches_calibration(view, "tt", case, plan)
    assert r and r["code"] == 88 and r["reused"] == str(folder) and r["cpu_s"] == 0.0
    assert top.benches_calibration(view, "tt", (case[0], case[1], deck.replace("100u", "101u")), plan) is None
    assert top.benches_calibration(SimpleNamespace(name="extracted", ctx=ctx), "tt", case, plan) is None
    assert top.benches_calibration(view, "ss", case, plan) is None          # no run of that corner
    plant(sha="0" * 64)
    assert top.benches_calibration(view, "tt", case, plan) is None          # another netlist
    plant(code_in_results=89)
    assert top.benches_calibration(view, "tt", case, plan) is None          # results.json says another code
    plant(order=(1, 3, 2))
    assert top.benches_calibration(view, "tt", case, plan) is None          # the wave came after results.json
    plant(order=(2, 1, 3))
    assert top.benches_calibration(view, "tt", case, plan) is None          # the deck came after the wave
    plant()
    (build / "results.json").write_text("{ not json")
    assert top.benches_calibration(view, "tt", case, plan) is None
    plant()
    (folder / "wave.txt").unlink()
    assert top.benches_calibration(view, "tt", case, plan) is None
    plant()
    assert top.benches_calibration(view, "tt", case, plan)["code"] == 88   # and back: the same inputs reuse again


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_top_ci_calibration_deck_is_the_oscillator_benches_ci_deck(kit_name, tmp_path):
    """The top flow's CI calibration deck (cal_form of [top.forms.ci]) is, byte for byte, the
    deck the oscillator benches' CI form runs at the same corner (characterise.stage_a_cases),
    so top.benches_calibration finds it in CI; the full form's is the short form's."""
    from cotile import characterise, conditions, top
    from cotile.sim import benches
    from types import SimpleNamespace

    kit = get_kit(kit_name)
    b = tmp_path / kit_name
    ctx = benches.Ctx(kit, b, b / "netlist" / "osc_bench.sp", b / "netlist" / "osc_split.sp", "model")
    view = SimpleNamespace(name="schematic", ctx=ctx)
    for top_form, osc_form in (("ci", "ci"), ("full", "short")):
        assert conditions.form("top", top_form)["cal_form"] == osc_form
        cases, _ = characterise.stage_a_cases(ctx, osc_form)
        theirs = {name: deck for name, _, deck in cases}
        n = characterise.cal_halves(conditions.form("top", top_form)["cal_form"])
        (_, _, ours), _ = top.cal_case(view, "cal_schematic_tt", "tt", 1.2, n)
        assert ours == theirs["cal_tt"]
        assert ours != theirs["cal_ss"]
