"""A check that cannot decide fails (issue 30): a run that said nothing, a figure that is not a
finite number, a ladder point that did not converge, a layout that a DRC step did not read.

Each input goes through the code the flow uses: aggregate.derived and cotile.check.measured ->
check.judge and check.check for the oscillator's rows, mc.monotonicity for the ladder row,
signoff.magic / signoff.klayout for the DRC steps (the garbled-layout cases stop before a tool
runs: gdstk's reading of the file is the first guard, Magic's own log and bounding box the
second, tested on Magic's words below).

The rest (the same rule elsewhere): a sign-off tool that exited non-zero, a KLayout report with
no rule, a Magic DRC style not taken, a netgen report without its final result or with an own
cell compared as a black box, a rule script with nothing to hold its rules against; planted
faults (layout and circuit) caught only where the check decided on both builds and the
fault-free one passes; an ngspice run that reads an earlier run's wave; the PVT, typical
current, edge, hand-over and retention readings that dropped a corner, a nan or a slow edge.
Each test fails on the code before its fix (checked with the fix stashed).
"""
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from cotile import aggregate, characterise, check, mc
from cotile.kits import get_kit
from cotile.signoff import klayout, magic
from cotile.signoff.tools import SignoffError
from synthetic import NETLIST_SHA, drawn_layout, write_results

FIX = Path(__file__).parent / "fixtures" / "c-iratio-silent-runs"
# case c-iratio-silent-runs (its README.md): file -> the i_ratio row's verdict, rows that fail
CASES = {"a_control.json": (True, 0),
         "b_ff_cold_run_did_not_oscillate.json": (False, None),
         "c_tt_both_extremes_did_not_oscillate.json": (False, None),
         "d_ss_ratio_just_past_2.json": (False, None),
         "e_same_as_d_other_order.json": (False, None)}


def _with_derived(name: str) -> dict:
    res = json.loads((FIX / name).read_text())
    assert "derived" not in res                       # every verdict comes from the per-run rows
    res["derived"] = aggregate.derived(res, get_kit(res["kit"]))
    return res


def _i_ratio_row():
    return next(r for r in check.load_spec() if r["id"] == "i_ratio")


@pytest.mark.parametrize("name", sorted(CASES))
def test_current_ratio_row_on_the_case_files(name, tmp_path):
    res = _with_derived(name)
    kit = res["kit"]
    val, where = check.measured(res, get_kit(kit))["i_ratio"]
    ok, misses = CASES[name]
    assert check.judge(_i_ratio_row()[kit], val) is ok, (val, where)
    # the case files predate the area row's layout record: a drawn block of the same netlist
    # beside them (synthetic.drawn_layout, 0.05 mm^2) lets the whole check judge that row too
    res["netlist_sha256"] = NETLIST_SHA
    p = write_results(tmp_path, res, drawn_layout(kit))
    n, text = check.check(kit, p)
    if misses is None:
        assert n >= 1 and "i_ratio" in check.failed_rows(text), text
    else:
        assert n == misses, text


def test_a_silent_run_is_named_where_the_row_says_why():
    res = _with_derived("b_ff_cold_run_did_not_oscillate.json")
    assert res["derived"]["i_ratio_max"] is None
    assert res["derived"]["i_ratio_undecided"] == {"ff": "-15 C did not oscillate"}
    _, where = check.measured(res, get_kit("sky130"))["i_ratio"]
    assert "ff not decided (-15 C did not oscillate)" in where


def test_a_corner_without_its_current_runs_is_not_decided():
    """A corner whose -15..55 C runs are absent (not merely silent) leaves the row undecided;
    the old code kept a corner only with 3 currents and dropped it without a word."""
    res = json.loads((FIX / "a_control.json").read_text())
    del res["itemp"]["ss"]
    d = aggregate.derived(res, get_kit("sky130"))
    assert d["i_ratio_max"] is None and "ss" in d["i_ratio_undecided"]
    assert "not run" in d["i_ratio_undecided"]["ss"]


@pytest.mark.parametrize("garble", [float("nan"), float("inf"), -1e-9, 0.0, None, "86e-9"])
def test_a_garbled_current_decides_nothing(garble):
    res = json.loads((FIX / "a_control.json").read_text())
    res["itemp"]["tt"][0]["i_total"] = garble
    d = aggregate.derived(res, get_kit("sky130"))
    assert d["i_ratio_max"] is None and "tt" in d["i_ratio_undecided"]


def test_the_37C_current_and_the_margin_need_every_corner():
    """The worst-corner current at 37 C and eq. 5.3's smaller side: a corner that did not run
    (or did not calibrate) leaves the row undecided instead of dropping out of the worst case."""
    base = json.loads((FIX / "a_control.json").read_text())
    kit = get_kit("sky130")
    d = aggregate.derived(base, kit)
    assert d["i_total_max_nA"] is not None and d["calib_margin_min"] is not None
    res = copy.deepcopy(base)
    for r in res["pvt"]["ff"]:
        if r["temp"] == 37.0 and r["vdd"] == kit.vdd_nom:
            r.update(ok=False, i_total=None, f=None, err_pct=None)
    assert aggregate.derived(res, kit)["i_total_max_nA"] is None
    res = copy.deepcopy(base)
    del res["calibration"]["ss"]
    assert aggregate.derived(res, kit)["calib_margin_min"] is None
    res = copy.deepcopy(base)
    res["calibration"]["tt"]["calib_margin"] = [0.5, float("nan")]
    assert aggregate.derived(res, kit)["calib_margin_min"] is None


# ------------------------------------------------------------------ the limit check itself
@pytest.mark.parametrize("limit", [{"max": 100.0}, {"min": 0.0}, {"abs_max": 1.0}, {"min": 0.0, "max": 1.0}])
@pytest.mark.parametrize("value", [float("-inf"), float("inf"), float("nan"), None, True, "0.5"])
def test_judge_fails_what_is_not_a_finite_number(limit, value):
    assert check.judge(limit, value) is False


def test_judge_still_passes_and_fails_finite_figures():
    assert check.judge({"max": 100.0}, 99.9) and not check.judge({"max": 100.0}, 100.1)
    assert check.judge({"min": 0.0}, 0.0) and not check.judge({"min": 0.0}, -1e-12)
    assert check.judge({"abs_max": 1.0}, -1.0) and not check.judge({"abs_max": 1.0}, -1.01)
    span = {"min": 1.62, "max": 1.98}
    assert check.judge(span, (1.62, 1.98)) and not check.judge(span, (1.62, 1.97))
    assert not check.judge(span, (float("-inf"), float("inf"))) and not check.judge(span, (1.62, float("nan")))


# ------------------------------------------------------------------ the ladder's monotonicity
def _ladder():
    return 2480e3 + 20e3 * np.arange(256)


def test_monotonicity_fails_a_ladder_it_could_not_read():
    assert mc.monotonicity(_ladder())["ok"]
    r = _ladder()
    r[100] = np.nan                                   # one DC point that did not converge
    m = mc.monotonicity(r)
    assert not m["ok"] and m["n_unread"] == 2 and m["at_code"] == 99 and math.isnan(m["min_step_lsb"])
    m = mc.monotonicity(np.full(256, np.nan))
    assert not m["ok"] and m["n_unread"] == 255
    r = _ladder()
    r[255] = np.inf
    assert not mc.monotonicity(r)["ok"]
    r = _ladder()
    r[101] = r[100] - 1.0                             # one step down: the check as before
    m = mc.monotonicity(r)
    assert not m["ok"] and m["n_bad"] == 1 and m["n_unread"] == 0


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_the_mc_checks_fail_a_figure_that_is_not_finite(bad):
    lim = dict(systematic_max_V=4e-3, static_max_V=0.01, drift_max_pct=0.1, gain_min=600.0)
    good = dict(offset_V={"20.0": 1e-3, "37.0": 1e-3, "42.0": 1e-3}, offset_37_V=1e-3, drift_pct=0.01,
                gain={"20.0": 1e4, "37.0": 1e4, "42.0": 1e4})
    assert mc.systematic_offset_check(good, lim) and mc.offset_check(good, lim)["ok"]
    for key, sub in (("offset_V", "37.0"), ("gain", "42.0")):
        f = copy.deepcopy(good)
        f[key][sub] = bad
        assert not mc.offset_check(f, lim)["ok"], (key, bad)
    f = copy.deepcopy(good)
    f["drift_pct"] = bad
    assert not mc.offset_check(f, lim)["ok"]
    assert not mc.systematic_offset_check(dict(offset_V={}), lim)
    assert not mc.calibrability_check([0.3, bad], "sky130")


# ------------------------------------------------------------------ DRC steps that read nothing
@pytest.fixture(scope="module")
def drawn_rref(tmp_path_factory):
    """rref drawn from the signed-off netlist (1 s, no tool run)."""
    from cotile.signoff import flow
    from tests.test_layout import _netlist
    b = tmp_path_factory.mktemp("garbled")
    flow.layout("sky130", b, netlist_text=_netlist(), blocks=("rref",))
    return b / "layout" / "rref.gds"


@pytest.mark.parametrize("step", [magic.drc, klayout.drc])
def test_a_drc_step_refuses_a_cell_the_file_does_not_hold(step, drawn_rref, tmp_path):
    with pytest.raises(SignoffError, match="no cell 'nosuchcell'"):
        step(get_kit("sky130"), drawn_rref, "nosuchcell", tmp_path)


@pytest.mark.parametrize("step", [magic.drc, klayout.drc])
def test_a_drc_step_refuses_a_cut_file(step, drawn_rref, tmp_path):
    cut = tmp_path / "cut.gds"
    cut.write_bytes(drawn_rref.read_bytes()[:100000])
    with pytest.raises(SignoffError, match="does not read"):
        step(get_kit("sky130"), cut, "rref", tmp_path)


def _log(body: str) -> str:
    return "Warning: Calma reading is not undoable!  I hope that's OK.\n" + body + "\nCOTILE_DRC_TOTAL 0\n"


WANT = (-1.93, -3.575, 295.885, 188.115)


@pytest.mark.parametrize("body", [
    "Cell osc couldn't be read\nCreating new cell\nCOTILE_BBOX -386 -715 59177 37623 0.005",
    'Error while reading cell "rref_array" (byte position 100000): Unexpected EOF.\nCOTILE_BBOX -386 -715 59177 37623 0.005',
    "COTILE_NO_CELL osc",
    "",                                                                       # no bounding box printed
    "COTILE_BBOX 0 0 0 0 0.005",                                              # an empty cell
    "COTILE_BBOX -386 -715 59177 37000 0.005",                                # part of the cell (3 um short)
    "COTILE_BBOX -386 -715 59177 37500 0.005",                                # 0.6 um short: past the tolerance
])
def test_magic_read_check_refuses_what_magic_did_not_read(body, tmp_path):
    with pytest.raises(SignoffError):
        magic.verify_read(_log(body), tmp_path / "x.log", WANT, "osc")


def test_magic_read_check_passes_the_cell_read_whole(tmp_path):
    """Magic's box edge sits on its 5 nm grid, and implants it keeps no paint for lie up to
    0.2 um outside it: within BBOX_TOL_UM of gdstk's reading (the osc as Magic read it, and the
    devices cell of tests/test_layout.py, 0.2 um inside gdstk's box at its rpm implant)."""
    magic.verify_read(_log("COTILE_BBOX -387 -716 59177 37624 0.004999999888241291"), tmp_path / "x.log", WANT, "osc")
    magic.verify_read(_log("COTILE_BBOX -128 -416 14312 1416 0.005"), tmp_path / "x.log",
                      (-0.635, -2.28, 71.56, 7.28), "devices")


# ------------------------------------------------------------------ sign-off tools that stopped on an error
def test_a_tool_that_exits_non_zero_decides_nothing(tmp_path):
    """KLayout writes its report even when the deck raises half-way: the exit code is the only
    sign, and tools.run must not hand the text back as if the tool had finished."""
    from cotile.signoff import tools
    with pytest.raises(SignoffError, match="exited with 3"):
        tools.run(["sh", "-c", "echo report written; exit 3"], tmp_path, tmp_path / "x.log")
    assert tools.run(["sh", "-c", "echo done"], tmp_path, tmp_path / "y.log") == "done\n"


def _tiny_gds(path: Path, top: str = "tiny") -> Path:
    import gdstk
    lib = gdstk.Library()
    c = lib.new_cell(top)
    c.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    lib.write_gds(str(path))
    return path


def test_klayout_drc_fails_a_deck_that_raised_half_way(tmp_path, monkeypatch):
    """The real klayout.drc path with a deck (planted: a deliberate test bug) that runs one rule,
    which finds nothing, and then raises: the report it leaves holds 0 items.  Old code: clean."""
    deck = tmp_path / "crash.drc"
    deck.write_text("# deliberate test bug: a deck that stops half-way\n"
                    "source($input, $top_cell)\nreport(\"planted\", $report)\n"
                    "input(68, 20).width(0.01).output(\"m1.1\", \"width\")\nraise \"deck stopped\"\n")
    monkeypatch.setattr(klayout, "kit_file", lambda rel: deck)
    gds = _tiny_gds(tmp_path / "tiny.gds")
    with pytest.raises(SignoffError, match="exited with"):
        klayout.drc(get_kit("sky130"), gds, "tiny", tmp_path / "out")
    rep = tmp_path / "out" / "klayout_drc.lyrdb"
    assert rep.exists() and klayout.read_report(rep, "tiny", tmp_path / "l").count == 0   # what the old code read


_LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database><top-cell>rref</top-cell><categories>{cats}</categories><cells><cell><name>rref</name></cell></cells>
<items>{items}</items></report-database>"""


def test_klayout_report_with_no_rule_decides_nothing(tmp_path):
    cat = "<category><name>poly.2</name><description>poly spacing</description><categories/></category>"
    item = "<item><category>'poly.2'</category><cell>rref</cell><values/></item>"
    p = tmp_path / "r.lyrdb"
    p.write_text(_LYRDB.format(cats=cat, items=""))
    r = klayout.read_report(p, "rref", tmp_path / "l")
    assert r.count == 0 and r.clean
    p.write_text(_LYRDB.format(cats=cat, items=item))
    assert klayout.read_report(p, "rref", tmp_path / "l").by_rule == {"poly.2": 1}
    for text in (_LYRDB.format(cats="", items=""),                  # no rule ran: not clean, undecided
                 _LYRDB.format(cats=cat, items="")[:120],              # cut short
                 _LYRDB.format(cats=cat, items="").replace(">rref<", ">osc<", 1)):
        p.write_text(text)
        with pytest.raises(SignoffError):
            klayout.read_report(p, "rref", tmp_path / "l")


def test_magic_drc_refuses_a_style_magic_does_not_know(tmp_path):
    """Magic answers an unknown `drc style` with a line and counts with drc(fast): the count
    (0 here) is on part of the deck.  The real magic.drc on a one-shape cell, the kit's style
    name replaced by one Magic does not know."""
    import dataclasses
    kit = copy.copy(get_kit("sky130"))
    kit.layout = dataclasses.replace(kit.layout, magic_drc_style="drc(nosuch)")
    gds = _tiny_gds(tmp_path / "tiny.gds")
    with pytest.raises(SignoffError, match="did not take DRC style 'drc\\(nosuch\\)'"):
        magic.drc(kit, gds, "tiny", tmp_path / "out")
    log = (tmp_path / "out" / "magic_drc.log").read_text()
    assert "is not one of the DRC styles" in log and "COTILE_DRC_TOTAL 0" in log     # what the old code took


@pytest.mark.parametrize("text, ok", [
    ('Input style sky130(): scaleFactor=2, multiplier=2\nDRC style is now "drc(full)"\nLoading DRC CIF style.', True),
    ('"drc(ful)" is not one of the DRC styles Magic knows.\nThe current style is "drc(fast)".', False),
    ('DRC style is now "drc(full)"\nDRC style is now "drc(fast)"', False),
    ("", False)])
def test_magic_style_check_on_its_own_words(text, ok, tmp_path):
    if ok:
        magic.verify_style(text, "drc(full)", tmp_path / "x.log")
    else:
        with pytest.raises(SignoffError):
            magic.verify_style(text, "drc(full)", tmp_path / "x.log")


def test_magic_extraction_does_not_hand_back_an_earlier_netlist(tmp_path, monkeypatch):
    """An extraction that wrote no netlist (Magic read the cell, then stopped) must not return
    the file an earlier run left in the folder."""
    gds = _tiny_gds(tmp_path / "tiny.gds")
    out = tmp_path / "ext"
    out.mkdir()
    (out / "tiny.spice").write_text("* an earlier run's extraction\n.subckt tiny a\n.ends\n")
    monkeypatch.setattr(magic, "run", lambda *a, **k: "COTILE_BBOX 0 0 200 200 0.005\n")   # read whole, wrote nothing
    with pytest.raises(RuntimeError, match="wrote no tiny.spice"):
        magic.extract(get_kit("sky130"), gds, "tiny", out)


# ------------------------------------------------------------------ LVS: a report without a verdict, a black box
_NET_A = """* deliberate test input: cell inv holds no device on either side (a black box)
.subckt inv a y
.ends inv
.subckt top a b c
X1 a b inv
XM2 c b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends top
"""


def test_lvs_fails_an_own_cell_compared_as_a_black_box(tmp_path):
    """The real netgen.lvs (kit setup): our cell `inv` is empty in both netlists, netgen matches it
    by its pins and says 'Circuits match uniquely'.  Old code: clean."""
    from cotile.signoff import netgen
    lay, sch = tmp_path / "lay.spice", tmp_path / "sch.spice"
    lay.write_text(_NET_A)
    sch.write_text(_NET_A)
    r = netgen.lvs(get_kit("sky130"), lay, "top", sch, "top", tmp_path / "lvs")
    assert r.match and r.black_boxes == ("inv",) and not r.clean, r.summary
    sch.write_text(_NET_A.replace(".subckt inv a y\n", ".subckt inv a y\nXM1 y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"))
    lay.write_text(sch.read_text())
    assert netgen.lvs(get_kit("sky130"), lay, "top", sch, "top", tmp_path / "lvs2").clean


_REPORT = """Subcircuit summary:
Circuit 1: rref                            |Circuit 2: rref
Number of devices: 1040                    |Number of devices: 1040
Resolving symmetries by pin name.
Netlists match uniquely.
Cell pin lists are equivalent.
Device classes rref and rref are equivalent.

Final result: Circuits match uniquely.
"""


def test_lvs_report_without_a_final_result_decides_nothing(tmp_path):
    """A report cut before netgen's final result is no verdict: the old code called it a
    mismatch, which the planted LVS faults (short_segment, the store's open_rwl) counted as caught."""
    from cotile.signoff import netgen
    sch = ".subckt rref a b\n.ends rref\n"
    r = netgen.verdict(_REPORT, "", tmp_path / "r", sch, tmp_path / "l")
    assert r.clean, r.summary
    for cut in (_REPORT[:_REPORT.index("Final")], "", _REPORT.replace("Final result:", "Final")):
        with pytest.raises(SignoffError, match="no final result"):
            netgen.verdict(cut, "", tmp_path / "r", sch, tmp_path / "l")
    bad = netgen.verdict(_REPORT.replace("Circuits match uniquely.", "Netlists do not match."), "", tmp_path / "r", sch,
                         tmp_path / "l")
    assert not bad.match and not bad.clean
    prop = netgen.verdict(_REPORT + "Property errors were found.\n", "", tmp_path / "r", sch, tmp_path / "l")
    assert prop.match and not prop.clean


@pytest.mark.parametrize("line", ["Circuit rref contains no devices.",
                                  "Warning: Equate pins:  cell rref is a placeholder, treated as a black box.",
                                  "Circuit 2 cell rref is a black box; will not flatten Circuit 1",
                                  "Circuit 1 cell rref and Circuit 2 cell rref are black boxes."])
def test_lvs_names_every_form_of_netgen_black_box(line, tmp_path):
    """netgen's own words for a cell compared by its pins (its 1.5 source); a kit device named in
    the same words (sky130_fd_pr__*, not a cell of our netlist) is not ours."""
    from cotile.signoff import netgen
    sch = ".subckt rref a b\n.ends rref\n"
    r = netgen.verdict(_REPORT, line, tmp_path / "r", sch, tmp_path / "l")
    assert r.black_boxes == ("rref",) and not r.clean
    kit_dev = line.replace("rref", "sky130_fd_pr__nfet_01v8")
    assert netgen.verdict(_REPORT, kit_dev, tmp_path / "r", sch, tmp_path / "l").clean


# ------------------------------------------------------------------ the layout rule script
def test_rule_script_decides_nothing_on_a_layout_it_cannot_hold_the_rules_against(tmp_path):
    """A missing cell, a garbled file or a layout with no resistor band: the old rule script
    returned these as violations (so the no_guard_ring fault counted as caught on them)."""
    from cotile.signoff import rules
    kit = get_kit("sky130")
    gds = _tiny_gds(tmp_path / "tiny.gds")                       # geometry, but no URPM/RPM band
    with pytest.raises(SignoffError, match="no URPM/RPM band"):
        rules.check(kit, gds, "tiny")
    with pytest.raises(SignoffError, match="no cell 'rref'"):
        rules.check(kit, gds, "rref")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[:60])
    with pytest.raises(SignoffError):
        rules.check(kit, cut, "tiny")


def test_the_guard_ring_fault_is_caught_by_the_guard_ring_rule_only():
    from cotile.signoff import faults as layout_faults
    assert layout_faults.guard_ring_caught(["guard ring: no closed P+ tap ring around the resistor array (array 1 x 1 um)"])
    assert not layout_faults.guard_ring_caught(["row at y=3.0: left end strip is 0.35 x 1.00 um, not a dummy"])
    assert not layout_faults.guard_ring_caught([])


# ------------------------------------------------------------------ post-layout R_REF(N) and the layout faults
def _run(results, ok=True, name="extracted"):
    from cotile.sim import ngspice
    return ngspice.Run(name=name, folder=Path("/nonexistent"), ok=ok, seconds=0.0, results=results)


def test_post_layout_monotonic_fails_a_step_it_could_not_read():
    from cotile.signoff import postlayout
    assert postlayout.monotonic([1e3, 2e3]) and not postlayout.monotonic([1e3, -1.0])
    for steps in ([float("nan"), 1e3], [1e3, float("nan")], [1e3, float("inf")], [float("-inf")], []):
        assert not postlayout.monotonic(steps), steps


def test_post_layout_bench_that_failed_or_read_nan_is_no_verdict():
    """The old run() returned (False, 'bench failed'): not monotonic, which msb_unit_half counted as caught."""
    from cotile.signoff import postlayout
    from cotile.sim import ngspice
    codes = [126, 127, 128]
    good = {f"r_{n}": 2.48e6 + 2e4 * n for n in codes}
    assert postlayout.read_r(_run(good), codes) == good
    for run in (_run(good, ok=False), _run({**good, "r_127": float("nan")}), _run({**good, "r_128": "$&r"}),
                _run({k: v for k, v in good.items() if k != "r_126"})):
        with pytest.raises(ngspice.SimError):
            postlayout.read_r(run, codes)


def _fault_build(tmp_path):
    b = tmp_path / "b"
    (b / "layout").mkdir(parents=True)
    for f in ("rref.gds", "rref.json", "rref_schematic.spice"):
        (b / "layout" / f).write_text("stand-in")
    return b


@pytest.mark.parametrize("on_fault, on_ref, caught", [
    (["guard ring: no closed P+ tap ring"], [], True),
    (["guard ring: no closed P+ tap ring"], ["guard ring: no closed P+ tap ring"], False),   # fails everything
    (SignoffError("no URPM/RPM band"), [], False),                                          # undecided on the fault
    (["guard ring: no closed P+ tap ring"], SignoffError("file does not read"), False)])   # undecided on the reference
def test_a_layout_fault_is_caught_only_where_the_fault_free_rref_passes(on_fault, on_ref, caught, tmp_path, monkeypatch):
    """signoff.faults.run_all through its real verdict, the plant and the rule script stand-ins
    (a deliberate test double: the rule script answers as each case says).  The old run_all had
    no fault-free run: a rule script that fails every layout 'caught' the removed guard ring."""
    from cotile.signoff import faults as layout_faults, rules
    b = _fault_build(tmp_path)
    monkeypatch.setattr(layout_faults, "plant_no_ring", lambda kit, s: "guard ring removed (stand-in)")

    def check(kit, gds, top):
        got = on_fault if "no_guard_ring" in str(gds) else on_ref
        if isinstance(got, Exception):
            raise got
        return got
    monkeypatch.setattr(rules, "check", check)
    assert layout_faults.run_all("sky130", b, only=("no_guard_ring",)) is caught


def test_the_store_layout_fault_needs_the_fault_free_array_to_pass():
    from cotile.signoff import store as signoff_store
    assert signoff_store.fault_caught(False, True)
    assert not signoff_store.fault_caught(False, False)      # an LVS that fails every array
    assert not signoff_store.fault_caught(None, True) and not signoff_store.fault_caught(True, True)


@pytest.mark.parametrize("err, i_a", [(0.0, float("-inf")), (0.0, -50e-9), (0.0, 0.0), (0.0, float("nan")),
                                      (float("nan"), 100e-9), (float("-inf"), 100e-9), (None, 100e-9)])
def test_post_layout_oscillator_verdict_fails_a_figure_not_measured(err, i_a):
    """The trimmed extracted oscillator's row: -inf or a negative current passed `i_a <= limit`."""
    from cotile.signoff import postlayout_osc
    assert postlayout_osc.verdict(128.0, 0.0, 100e-9, "sky130") == []
    assert postlayout_osc.verdict(128.0, err, i_a, "sky130") != []


# ------------------------------------------------------------------ the top-level bench
def _phase1_inputs(vdd=1.8):
    samples = {s: dict(dout_errors=0, complement_ok=True, ladder_errors=0) for s in ("read", "end")}
    return samples, [0.0, vdd, 0.0, vdd, 0.0, 0.0, vdd, 0.0], [1e-4] * 8


def test_top_phase1_fails_a_drift_or_level_that_is_not_a_number_in_either_order():
    """max(drift) kept or dropped a nan by its place in the list: [nan, ...] failed, [..., nan]
    passed.  No sample, no level, no drift: nothing was read."""
    from cotile import top
    samples, levels, drift = _phase1_inputs()
    assert top.phase1_verdict(0, samples, levels, drift, 1.8) == (True, True)
    for d in ([float("nan")] + drift[1:], drift[:-1] + [float("nan")], drift[:-1] + [float("inf")], []):
        assert top.phase1_verdict(0, samples, levels, d, 1.8)[1] is False, d
    for lv in (levels[:-1] + [float("nan")], [float("nan")] + levels[1:], []):
        assert top.phase1_verdict(0, samples, lv, drift, 1.8)[1] is False, lv
    assert top.phase1_verdict(0, {}, levels, drift, 1.8)[0] is False


def test_top_fault_is_not_caught_by_a_frequency_that_is_not_a_number():
    from cotile import top
    ref = dict(ok=True)
    fr = dict(samples={"read": {}}, bits_ok=False, f=float("nan"), f_ok=False)
    assert top.fault_verdict(fr, ref)["caught"] is False and top.fault_verdict(fr, ref)["caught_by_f"] is False
    assert top.fault_verdict({**fr, "f": 32000.0}, ref)["caught"] is True
    assert top.fault_verdict({**fr, "f": 32000.0}, dict(ok=False))["caught"] is False
    assert top.fault_verdict({**fr, "f": 32000.0, "samples": {}}, ref)["caught"] is False


def _top_wave(code, t_stop, vdd=1.8, n=201):
    from cotile import top
    word = top.word_of(code)
    t = np.linspace(0.0, t_stop, n)
    w = {"time": t}
    lvl = lambda one: np.full(n, vdd if one else 0.0)
    for b in range(16):
        w[f"v(xs.sq{b})"] = lvl((word >> b) & 1)
    for b in range(8):
        w[f"v(code{b})"], w[f"v(chk{b})"] = lvl((word >> b) & 1), lvl((word >> (b + 8)) & 1)
        w[f"v(xo.code{b}_n)"] = lvl(not (code >> b) & 1)
    return w


@pytest.mark.parametrize("garble", ["cut", "nan"])
def test_top_phase1_reads_nothing_from_a_wave_cut_short_or_holding_nan(garble):
    """evaluate_store on a planted phase-1 wave (a deliberate test input: every level at its rail
    for code 0x5a): passes whole; cut at 60 % (np.interp holds the last point, so the old code read
    the hold it never simulated) or with a 0-bit level all nan (nan > VDD/2 read as 0), it reads
    nothing."""
    import types
    from cotile import top
    code, t_stop = 0x5A, 1e-6
    st = types.SimpleNamespace(loads=[(0.2e-6, top.word_of(code))], reads=[(0.4e-6, 0, top.word_of(code))])
    meta = dict(code=code, word=top.word_of(code), stim=st, t_park=0.5e-6, t_hold=t_stop - 0.5e-6, t_stop=t_stop,
                osc_nets=[f"code{b}" for b in range(8)])
    view = types.SimpleNamespace(loader_stage="xs.sq{}", ladder_gate_n="xo.code{}_n")

    def run_of(w):
        return types.SimpleNamespace(ok=True, cpu=0.0, seconds=0.0, folder=Path("/nonexistent"), table=lambda: w)
    w = _top_wave(code, t_stop)
    assert top.evaluate_store(run_of(w), meta, view, 1.8)["ok"]
    if garble == "cut":
        keep = w["time"] <= 0.6 * t_stop
        w = {k: v[keep] for k, v in w.items()}
        meta["t_park"] = 0.3e-6
    else:
        w["v(chk1)"] = np.full(len(w["time"]), np.nan)        # dout9: bit 1 of ~0x5a = 0xa5 is 0
    r = top.evaluate_store(run_of(w), meta, view, 1.8)
    assert not r["ok"] and "error" in r, r


# ------------------------------------------------------------------ planted circuit faults: no catch on nothing
def _env(**cache):
    return dict(comp=None, kit="sky130", refs={}, cache=cache)


_LIM = dict(systematic_max_V=4e-3, static_max_V=0.01, drift_max_pct=0.1, gain_min=600.0)
_FIG = dict(offset_V={"20.0": 1e-3, "37.0": 1e-3, "42.0": 1e-3}, offset_37_V=1e-3, drift_pct=0.01,
            gain={"20.0": 1e4, "37.0": 1e4, "42.0": 1e4})


def test_a_fault_check_that_read_nan_neither_flags_nor_passes():
    """mc's checks now fail a nan figure (issue 30), so the old fault checks flagged a nan as the
    fault: 'caught' on the fault's build, 'failing' on the fault-free one.  Each raises instead
    (run_faults: 'check could not run', no catch)."""
    from cotile import faults
    assert faults.offset_check(_env(offset_comp=(_FIG, _LIM)))[0] is False
    assert faults.ota_gain_check(_env(offset_comp=(_FIG, _LIM)))[0] is False
    for key, sub in (("offset_V", "42.0"), ("gain", "20.0")):
        f = copy.deepcopy(_FIG)
        f[key][sub] = float("nan")
        with pytest.raises(faults.Undecided):
            faults.offset_check(_env(offset_comp=(f, _LIM)))
    f = copy.deepcopy(_FIG)
    f["gain"]["37.0"] = float("nan")
    with pytest.raises(faults.Undecided):
        faults.ota_gain_check(_env(offset_comp=(f, _LIM)))
    f["gain"]["37.0"] = 0.0                                   # an OTA stuck at a rail reads 0: decided
    assert faults.ota_gain_check(_env(offset_comp=(f, _LIM)))[0] is True
    r = _ladder()
    assert faults.monotonicity_check(_env(ladder_comp=mc.monotonicity(r)))[0] is False
    r[100] = np.nan
    with pytest.raises(faults.Undecided):
        faults.monotonicity_check(_env(ladder_comp=mc.monotonicity(r)))
    r = _ladder()
    r[101] = r[100] - 1.0
    assert faults.monotonicity_check(_env(ladder_comp=mc.monotonicity(r)))[0] is True


def _cal(ok=True, err=0.1, trim=0.05, error=None):
    rows = [dict(temp=t, vdd=v, err_pct=trim if (t, v) == (37.0, 1.8) else err, ok=True)
            for t in (20.0, 37.0, 42.0) for v in (1.62, 1.8, 1.98)]
    split = dict(ok=ok, **({"error": error} if error else {}))
    return dict(cal=dict(ok=ok, code=128, split1=split, split2=dict(ok=ok)), rows=rows if ok else [],
                err_max_pct=err if ok else None)


def test_the_calibrated_error_check_catches_no_fault_on_a_run_that_failed():
    """The old check returned 'caught' whenever the calibration had no result, a crashed run
    included, and 'passes' on a fault-free build with no trim-point reading."""
    from cotile import faults
    assert faults.calibrated_error_check(_env(cal_comp=_cal()))[0] is False
    assert faults.calibrated_error_check(_env(cal_comp=_cal(err=1.5)))[0] is True
    assert faults.calibrated_error_check(_env(cal_comp=_cal(ok=False)))[0] is True        # ran, did not oscillate
    for c in (_cal(ok=False, error="simulation failed: build/x/ngspice.log"), _cal(trim=float("nan")),
              _cal(err=float("inf"))):
        with pytest.raises(faults.Undecided):
            faults.calibrated_error_check(_env(cal_comp=c))
    c = _cal()
    c["rows"] = [r for r in c["rows"] if r["temp"] != 37.0]
    with pytest.raises(faults.Undecided):
        faults.calibrated_error_check(_env(cal_ref=c), "ref")
    c = _cal()
    c["rows"][0]["error"] = "simulation failed: build/y/ngspice.log"
    with pytest.raises(faults.Undecided):
        faults.calibrated_error_check(_env(cal_comp=c))


def test_a_failed_run_keeps_its_error_in_the_row():
    assert characterise._row(dict(ok=False, error="simulation failed: x", vdd=1.8), "tt", 37.0)["error"]
    assert "error" not in characterise._row(dict(ok=False, n_crossings=1, vdd=1.8), "tt", 37.0)


# ------------------------------------------------------------------ ngspice runs: an earlier run's output
_DECK_DC = """* deliberate test deck: one resistor, writes wave.txt
V1 a 0 1
R1 a 0 1k
.control
set wr_vecnames
set wr_singlescale
op
let i = -i(V1)
echo RESULT i $&i
wrdata wave.txt v(a)
.endc
.end
"""


def test_a_run_that_wrote_nothing_does_not_read_the_last_runs_wave(tmp_path):
    """A deck run twice in its folder: the second run stops before wrdata (a deliberate error:
    an unknown subcircuit).  The old run_deck left the first run's wave.txt, and Run.table()
    read it as the second run's.  A trivial ngspice deck, ~0.1 CPU-s."""
    from cotile.sim import ngspice
    kit = get_kit("sky130")
    r = ngspice.run_deck("t", tmp_path / "t", _DECK_DC, kit)
    assert r.ok and r.results["i"] == pytest.approx(1e-3) and "v(a)" in r.table()
    r2 = ngspice.run_deck("t", tmp_path / "t", _DECK_DC.replace("R1 a 0 1k", "X1 a 0 nosuchcell"), kit)
    assert not r2.ok
    with pytest.raises(ngspice.SimError, match="was not written"):
        r2.table()


def test_the_noise_density_needs_a_run_that_finished(tmp_path):
    from cotile.sim import benches, ngspice
    (tmp_path / "noise.txt").write_text("frequency inoise_spectrum\n1e3 1e-7\n1e6 1e-7\n")
    run = ngspice.Run(name="noise_tt", folder=tmp_path, ok=True, seconds=0.0)
    assert benches.input_noise_density(run) == pytest.approx(1e-7)
    run.ok = False                      # the run failed: the file beside it is not its spectrum
    with pytest.raises(ngspice.SimError):
        benches.input_noise_density(run)


# ------------------------------------------------------------------ the oscillator's PVT rows over every corner
def _rows_verdict(res, rid):
    kit = get_kit(res["kit"])
    res["derived"] = aggregate.derived(res, kit)
    val, where = check.measured(res, kit)[rid]
    return check.judge(next(r for r in check.load_spec() if r["id"] == rid)[res["kit"]], val), where


@pytest.mark.parametrize("rid", ["f_pvt", "supply", "f_trim"])
def test_the_pvt_rows_need_every_corner_of_the_run(rid):
    """A corner that did not trim runs no PVT point: the old pvt_complete looked only at the rows
    that exist, so f_pvt and supply were judged over the other corners (the case of issue 30
    item 1 on other rows)."""
    base = json.loads((FIX / "a_control.json").read_text())
    assert _rows_verdict(copy.deepcopy(base), rid)[0]
    res = copy.deepcopy(base)
    del res["pvt"]["ff"]
    ok, where = _rows_verdict(res, rid)
    assert not ok and "ff" in where, where
    res = copy.deepcopy(base)
    res["pvt"]["ss"] = [r for r in res["pvt"]["ss"] if r["temp"] != 20.0]       # the cold edge not run
    assert not _rows_verdict(res, rid)[0] or rid == "f_trim"


@pytest.mark.parametrize("where", [0, -1])
@pytest.mark.parametrize("rid", ["f_pvt", "f_trim"])
def test_an_error_that_is_not_a_number_fails_the_pvt_rows_wherever_it_sits(rid, where):
    """max(..., key=abs) keeps or drops a nan by its place: the corner listed last was dropped."""
    base = json.loads((FIX / "a_control.json").read_text())
    res = copy.deepcopy(base)
    corner = res["corners"][where]
    for r in res["pvt"][corner]:
        if r["temp"] == 37.0 and r["vdd"] == 1.8:
            r["err_pct"] = float("nan")
    assert not _rows_verdict(res, rid)[0]


def test_a_monte_carlo_sample_with_a_nan_error_has_no_worst_error(monkeypatch):
    """calibrate_samples: the same max(..., key=abs) over a sample's rows."""
    from cotile.sim import benches
    monkeypatch.setattr(characterise, "_cal_case", lambda ctx, name, *a, **k: ((name, Path("/x"), ""), None))
    monkeypatch.setattr(characterise, "_pvt_case", lambda ctx, k, *a, **kw: ((k, Path("/x"), ""), None))
    monkeypatch.setattr(benches, "run", lambda cases, kit, label: {c[0]: None for c in cases})
    monkeypatch.setattr(characterise, "_cal_result", lambda run, plan: dict(ok=True, code=128))
    segs = [dict(ok=True, f=32768.0 * (1 + e / 100), vdd=v) for e, v in ((0.2, 1.62), (float("nan"), 1.98))]
    monkeypatch.setattr(characterise, "_segments", lambda run, plan: segs)
    ctx = type("Ctx", (), {"kit": get_kit("sky130")})()
    out = characterise.calibrate_samples(ctx, [1], temps=(20.0,), vdds=(1.62, 1.98))
    assert out[1]["err_max_pct"] is None
    segs.reverse()
    assert characterise.calibrate_samples(ctx, [1], temps=(20.0,), vdds=(1.62, 1.98))[1]["err_max_pct"] is None


@pytest.mark.parametrize("garble", [dict(i_total=-86e-9), dict(ok=False), dict(i_total=float("nan")), dict(i_total=None)])
def test_the_typical_current_row_needs_a_run_that_oscillated_with_a_current(garble):
    """i_typ (max only) passed a current read with the wrong sign, and the current of a run that
    did not oscillate."""
    base = json.loads((FIX / "a_control.json").read_text())
    assert _rows_verdict(copy.deepcopy(base), "i_typ")[0]
    res = copy.deepcopy(base)
    for r in res["pvt"]["tt"]:
        if r["temp"] == 37.0 and r["vdd"] == 1.8:
            r.update(garble)
    assert not _rows_verdict(res, "i_typ")[0]


def test_a_monte_carlo_without_a_sample_does_not_pass():
    res = dict(offset_limits=dict(_LIM), cal_err_limit_pct=1.0, samples=[])
    s = mc.summarise(res)
    assert s["pass"] is False and s["yield"] == 0.0


@pytest.mark.parametrize("garble", ["cut", "nan"])
def test_the_retention_read_needs_every_sample_in_the_wave(garble):
    """read_retention on a planted wave (a deliberate test input: every cell holds what was
    written); cut before the last sample (np.interp held the last point) or with one cell's q
    all nan (nan > VDD/2 read as a kept 0), it reads nothing."""
    import types
    from cotile import store_retention as R
    st = R.RetStim(vdd=1.8, words=4, bits=8)
    rnd = [0x55, 0xAA, 0x55, 0xAA]
    st.round(rnd, 0.3, 1e-6)
    t = np.linspace(0.0, st.t, 400)
    w = {"time": t}
    for r in range(4):
        for b in range(8):
            w[f"v(xarr.xc{r}_{b}.q)"] = np.full(len(t), 1.8 * ((rnd[r] >> b) & 1))
    run = lambda w: types.SimpleNamespace(ok=True, cpu=0.0, folder=Path("/nonexistent"), table=lambda: w)
    good = R.read_retention(run(w), st)
    assert good["ok"] and good["supplies"]["0.3"]["lost"] == 0
    if garble == "cut":
        keep = t < 0.9 * st.samples[-1][0]
        w = {k: v[keep] for k, v in w.items()}
    else:
        w["v(xarr.xc0_1.q)"] = np.full(len(t), np.nan)          # written 0 (0x55: bit 1 is 0)
    assert not R.read_retention(run(w), st)["ok"]


@pytest.mark.parametrize("slow_first", [True, False])
def test_the_output_edge_row_reads_a_slow_edge(slow_first):
    """edge_time dropped every 10-90 % edge longer than 1 us: a clock with one 2 us rising edge
    among 5 ns ones read 5 ns (t_edge, max 50 ns, passed)."""
    from cotile.sim import measure
    vdd, fast, slow = 1.8, 5e-9, 2e-6
    edges = [slow, fast] if slow_first else [fast, slow]
    t, v, now = [0.0], [0.0], 1e-6
    for rise in edges:                                  # two pulses: a rise then a fast fall each
        t += [now, now + rise, now + rise + 5e-6, now + rise + 5e-6 + fast]
        v += [0.0, vdd, vdd, 0.0]
        now += rise + 10e-6
    t, v = np.array(t + [now]), np.array(v + [0.0])
    assert measure.edge_time(t, v, vdd) == pytest.approx(0.8 * slow, rel=1e-6)


# ------------------------------------------------------------------ the store's cell bench, aggregation and reads
def _vtc(v, n=81, gain=8.0):
    """A planted half-cell transfer curve at array supply v (a deliberate test input: a clean
    inverter, both lobes about 0.43 v)."""
    x = np.linspace(0.0, v, n)
    return x, v / (1 + np.exp(gain * (x - v / 2) / (v / 10)))


class _CellRun:
    """The cell bench's run as store.read_cell reads it (a deliberate test double): planted VTC
    tables per supply index, and a planted leakage table."""
    ok = True

    def __init__(self, sup, garble=None, leak=None):
        self.sup, self.garble, self.leak = sup, garble or {}, leak

    def table(self, fname):
        if fname.startswith("leak_"):
            return self.leak
        i = int(fname.rsplit("_", 1)[1].split(".")[0])
        x, y = _vtc(self.sup[i])
        t = {"v-sweep": x, "v(outa)": y.copy(), "v(outb)": y.copy()}
        for col, k in self.garble.get(i, []):
            t[col][k] = np.nan
        return t


@pytest.mark.parametrize("col, k", [("v(outb)", 40), ("v(outa)", 40), ("v(outb)", 0), ("v(outb)", 80)])
def test_a_butterfly_with_a_nan_point_is_no_hold_snm(col, k):
    """The old butterfly_snm took max/min of the curves' extremes, which keep or drop a nan by its
    place: a nan anywhere in out_b gave the clean curve's full lobes (the supply counted as
    holding), one in out_a gave 0.  Through the cell bench's reader: the DRV is undecided."""
    from cotile import store
    from cotile.analysis import sram
    kit = get_kit("sky130")
    x, y = _vtc(0.3)
    assert sram.hold_snm(x, y, y) == pytest.approx(0.1296, abs=1e-3)
    bad = {"v(outa)": y.copy(), "v(outb)": y.copy()}
    bad[col][k] = np.nan
    assert math.isnan(sram.hold_snm(x, bad["v(outa)"], bad["v(outb)"]))
    grid = dict(start=0.20, stop=0.30, step=0.05)
    sup = store.drv_supplies(kit, grid)
    r = store.read_cell({"c_tt_s1:butterfly": _CellRun(sup)}, "c_tt_s1", kit, 27.0, sweep=grid)
    assert (r["drv"], r["drv_fails_at"]) == (0.2, None)
    for i in range(len(sup)):                                  # the nan at any supply of the sweep
        with pytest.raises(sram.StoreError, match="NaN"):
            store.read_cell({"c_tt_s1:butterfly": _CellRun(sup, {i: [(col, k)]})}, "c_tt_s1", kit, 27.0, sweep=grid)


# ------------------------------------------------------------------ the store's check
@pytest.mark.parametrize("rid, key, bad", [
    ("leak_awake", "leak_awake", float("-inf")), ("leak_awake", "leak_awake", -3e-9), ("leak_awake", "leak_awake", 0.0),
    ("leak_awake", "leak_awake", float("nan")), ("leak_awake", "leak_awake", None),
    ("leak_ret", "leak_ret", float("-inf")), ("leak_ret", "leak_ret", -1e-12), ("leak_ret", "leak_ret", None),
    ("snm_hold", "snm_hold_min", float("inf")), ("snm_hold", "snm_hold_min", float("nan")),
    ("snm_hold", "snm_hold_min", None), ("snm_hold", "snm_hold_min", "0.5"),
    ("pattern", "pattern_errors", float("nan")), ("loader", "loader_errors", float("-inf")),
    ("retention", "retention_lost_vret", float("nan")), ("drv_hold", "drv_hold_lost", float("nan")),
])
def test_the_store_check_fails_a_figure_that_is_not_a_finite_number(rid, key, bad):
    """store.check compared `val <= cap` and `val >= cap`: -inf (or a negative current) passed the
    leakage rows, +inf the hold-SNM row, None raised.  Through spec.meets each is a FAIL."""
    from cotile import store
    from synthetic import store_results
    for kit in ("sky130", "sg13g2"):
        res = store_results(kit)
        assert store.check(res)[0] == 0
        res["derived"][key] = bad
        _, text = store.check(res)
        assert store.failed_rows(text) == [rid], text


def _store_row(res, rid):
    """(PASS?, the row's line) of row rid in cotile.store.check, derived made again by store.derived."""
    from cotile import store
    res["derived"] = store.derived(res)
    _, text = store.check(res)
    (line,) = [ln for ln in text.splitlines() if ln.startswith(f"| {rid} |")]
    return line.rstrip().endswith("| PASS |"), line


def _garble_snm(res, where, bad):
    if where == "corner":
        res["cells"][list(res["cells"])[-1]]["snm_nom"] = bad
    else:
        res["mc"]["samples"][-1]["snm_nom"] = bad


@pytest.mark.parametrize("reverse", [False, True], ids=["order", "reversed"])
@pytest.mark.parametrize("where", ["corner", "sample"])
@pytest.mark.parametrize("bad", [float("nan"), None, "0.5"])
def test_the_least_hold_snm_is_undecided_where_one_point_is_not_a_number(bad, where, reverse):
    """min(snm) kept a nan only in first place: one corner point or sample with a nan hold SNM
    after the others passed the row on the others' least."""
    from synthetic import store_results
    res = store_results("sky130", reverse=reverse)
    assert _store_row(res, "snm_hold")[0]
    _garble_snm(res, where, bad)
    ok, line = _store_row(res, "snm_hold")
    assert not ok and "undecided" in line, line
    assert res["derived"]["snm_hold_min"] is None


@pytest.mark.parametrize("reverse", [False, True], ids=["order", "reversed"])
@pytest.mark.parametrize("mode", ["awake", "ret"])
@pytest.mark.parametrize("term", ["periphery", "cell"])
@pytest.mark.parametrize("bad", [float("nan"), float("-inf"), -3e-9, None, "1e-9"])
def test_a_leakage_that_is_not_a_positive_number_decides_no_leak_row(bad, term, mode, reverse):
    """max() over the periphery tuples and over the cells at 55 C dropped a nan that was not first,
    and a negative or -inf figure is the least, so the leak rows (max only) passed on the others:
    one leakage corner's periphery or one corner point's cell leakage garbled, in both orders."""
    from synthetic import CELL_KEY, store_results
    rid = f"leak_{mode}"
    res = store_results("sky130", reverse=reverse)
    assert _store_row(res, rid)[0]
    if term == "periphery":
        res["leak"][list(res["leak"])[-1]]["temps"]["55"][mode]["vdd"] = bad
    else:
        last55 = [k for k in res["cells"] if k.endswith("@55")][-1]
        res["cells"][last55][CELL_KEY[mode]] = bad
    ok, line = _store_row(res, rid)
    assert not ok and "undecided" in line, line
    assert res["derived"][rid] is None


@pytest.mark.parametrize("failed", ["simulation failed", "no 55 C point"])
def test_a_leakage_corner_that_did_not_run_leaves_the_figure_undecided(failed):
    """A leakage corner whose run failed (or has no 55 C point) is not a corner the others' worst
    stands for: the figure is undecided and says why (it was the worst of the others)."""
    from synthetic import store_results
    res = store_results("sky130")
    res["leak"]["tt"] = dict(ok=False) if failed == "simulation failed" else dict(ok=True, temps={})
    for mode in ("awake", "ret"):
        ok, line = _store_row(res, f"leak_{mode}")
        assert not ok and res["derived"][f"leak_{mode}"] is None and f"tt ({failed})" in line, line


def _leak_table(bottom=0.2, garble=None):
    """A planted leakage table of the cell bench (a deliberate test input: the sweep from 1.8 V down
    to `bottom` in 50 mV, q=1 and q=0 cells holding, state 0 the leakier)."""
    vs = np.round(np.arange(1.8, bottom - 1e-9, -0.05), 4)
    t = {"v-sweep": vs, "leak1": 2e-12 * (1 + vs), "leak0": 3e-12 * (1 + vs), "leakr1": 1e-12 * (1 + vs),
         "leakr0": 1.5e-12 * (1 + vs), "v(x1.q)": vs.copy(), "v(x0.q)": 0 * vs, "v(x1r.q)": vs.copy(), "v(x0r.q)": 0 * vs}
    for col in garble or ():
        t[col] = np.full(len(vs), np.nan)
    return t


def test_the_cell_leakage_is_not_a_number_where_one_state_is_not():
    """read_cell took max(leak1, leak0): a nan in second place was dropped (the other state's
    figure stood for the cell); and np.interp held the sweep's last point below a leakage sweep
    cut short.  Planted tables through the real reader, then the cell's nan through store.derived."""
    from cotile import store
    from synthetic import store_results
    kit = get_kit("sky130")
    grid = dict(start=0.20, stop=0.30, step=0.05)
    sup = store.drv_supplies(kit, grid)

    def read(table):
        return store.read_cell({"c_tt:butterfly": _CellRun(sup), "c_tt:leak": _CellRun(sup, leak=table)},
                               "c_tt", kit, 27.0, sweep=grid)
    r = read(_leak_table())
    assert r["leak_nom"] == pytest.approx(3e-12 * 2.8) and r["leak_ret"][0.25] == pytest.approx(1.5e-12 * 1.25)
    assert r["states_ok"] and all(r["held"].values())
    for col in ("leak0", "leak1"):                                   # second place and first
        assert math.isnan(read(_leak_table(garble=[col]))["leak_nom"]), col
    for col in ("leakr0", "leakr1"):
        assert all(math.isnan(x) for x in read(_leak_table(garble=[col]))["leak_ret"].values()), col
    cut = read(_leak_table(bottom=0.3))                              # the sweep stopped at 0.3 V
    assert math.isnan(cut["leak_ret"][0.25]) and math.isnan(cut["leak_ret"][0.2]) and not cut["held"][0.25]
    assert cut["leak_ret"][0.3] == pytest.approx(1.5e-12 * 1.3)
    # the nan reaches the row: undecided, not passed on the other points
    res = store_results("sky130")
    res["cells"]["ss@55"]["leak_nom"] = read(_leak_table(garble=["leak0"]))["leak_nom"]
    ok, line = _store_row(res, "leak_awake")
    assert not ok and "ss@55" in line, line


def _store_stim(rounds, bits=8, v_ret=0.6):
    """A pattern deck's stimulus (cotile.sim.store_stim, as store.pattern_case makes it; no deck
    written), rounds of one value per word from word 0."""
    from cotile.sim.store_stim import Stim
    st = Stim(vdd=1.8, abits=2, bits=bits)
    for rnd in rounds:
        for w, v in enumerate(rnd):
            st.write(w, v)
        st.retention(v_ret, 2e-6)
        for w, v in enumerate(rnd):
            st.read(w, v)
    return st


def _store_wave(st, bits=8, vdd=1.8, flip_read=0):
    """A planted wave of a pattern deck (a deliberate test input): dout shows each expected word
    from 1 ns before to 1 ns after its read sample, the loader's stages each word shifted in, up
    to the deck's end (st.t + 5 ns).  flip_read: bits of every read shown wrong."""
    events = [(ts, "dout", v ^ flip_read) for ts, _, v in st.reads] + [(ts, "sq", v) for ts, v in st.loads]
    grid = sorted({0.0, st.t + 5e-9} | {ts + d for ts, _, _ in events for d in (-1e-9, 1e-9)})
    w = {"time": np.array(grid)}
    for group, col in (("dout", "v(dout{})"), ("sq", "v(xstore.xperiph.sq{})")):
        ev = [(ts, v) for ts, g, v in events if g == group] or [(0.0, 0)]
        near = [min(ev, key=lambda e: abs(e[0] - t))[1] for t in grid]
        for b in range(bits):
            w[col.format(b)] = np.array([vdd * ((v >> b) & 1) for v in near])
    return w


def _wave_run(w):
    import types
    return types.SimpleNamespace(ok=True, cpu=0.0, folder=Path("/nonexistent"), table=lambda: w)


@pytest.mark.parametrize("reader", ["read_pattern", "read_loader"])
@pytest.mark.parametrize("garble", ["cut", "nan", "no sample", "no column"])
def test_the_pattern_and_loader_reads_need_every_sample_in_the_wave(reader, garble):
    """read_pattern / read_loader sampled with np.interp, which holds the last point past the
    wave's end, read nan > VDD/2 as a 0 bit, and gave ok True with 0 errors when the stimulus
    planned no read (or load).  On a planted wave that reads right whole, each garble reads
    nothing: ok False, errors None; the pattern row is then undecided (FAIL)."""
    from cotile import store
    rounds = [[0x55, 0x15, 0x45, 0x51]]                 # bit 1 is 0 in every word read and loaded
    st = _store_stim(rounds)
    read = getattr(store, reader)
    good = read(_wave_run(_store_wave(st)), st, 8, 1.8)
    assert good["ok"] and good["errors"] == 0, good
    if reader == "read_pattern":                         # a wrong bit is still counted
        assert read(_wave_run(_store_wave(st, flip_read=1 << 4)), st, 8, 1.8)["errors"] == 4
    col = "v(dout1)" if reader == "read_pattern" else "v(xstore.xperiph.sq1)"
    w = _store_wave(st)
    if garble == "cut":                                  # stops after the first half of the samples
        keep = w["time"] <= (st.reads[1][0] if reader == "read_pattern" else st.loads[1][0]) + 2e-9
        w = {k: v[keep] for k, v in w.items()}
    elif garble == "nan":
        w[col] = np.full(len(w["time"]), np.nan)
    elif garble == "no column":
        del w[col]
    else:
        st.reads.clear() if reader == "read_pattern" else st.loads.clear()
    r = read(_wave_run(w), st, 8, 1.8)
    assert r["ok"] is False and r["errors"] is None and "ngspice.log" in r["note"], r
    from synthetic import store_results
    res = store_results("sky130")
    res["pattern" if reader == "read_pattern" else "loader"]["pattern_shift"] = r
    rid = "pattern" if reader == "read_pattern" else "loader"
    ok, line = _store_row(res, rid)
    assert not ok and "no run" in line, line


@pytest.mark.parametrize("col, bad", [("drv", float("nan")), ("leak_nom", float("nan")), ("leak_nom", -1e-12),
                                      ("snm_nom", float("nan")), ("snm_nom", None)])
@pytest.mark.parametrize("where", [0, -1])
def test_the_sizing_sweep_decides_nothing_on_a_point_that_is_not_a_number(col, bad, where):
    """size_sweep took max()/min() over the corner points: a nan not first was dropped; and
    choose_cell let -inf or a negative leakage fit the budget."""
    from cotile import store
    from cotile.analysis import sram
    pts = {k: dict(drv=0.3, leak_nom=10e-12, snm_nom=0.5, leak_ret={"0.4": 2e-12}) for k in ("tt@27", "ss@-15", "ff@55")}
    assert None not in store.candidate_worst(pts).values()
    assert store.candidate_leak_ret(pts, 0.4) == 2e-12
    k = list(pts)[where]
    pts[k][col] = bad
    assert None in store.candidate_worst(pts).values()
    if col == "leak_nom":                                   # the retention leakage the same way
        pts[k]["leak_ret"]["0.4"] = bad
        assert store.candidate_leak_ret(pts, 0.4) is None
    cands = sram.cell_candidates(0.15, 0.42)[:2]
    drv = {c.name: 0.3 for c in cands}
    for leak in (float("nan"), float("-inf"), -1e-12, None):
        with pytest.raises(sram.StoreError, match="not measured"):
            sram.choose_cell(cands, {cands[0].name: 10e-12, cands[1].name: leak}, drv, 20e-12, 1.8, 0.1)
    with pytest.raises(sram.StoreError, match="not measured"):
        sram.choose_cell(cands, {c.name: 10e-12 for c in cands}, {cands[0].name: 0.3, cands[1].name: float("nan")},
                         20e-12, 1.8, 0.1)
