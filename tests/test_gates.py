"""Every gate has cases just past its limit, on each side and of each kind (issue 11, item 4).

The cases are generated from the spec files: for every `[[row]]` of spec/*.toml (but the list of
what is not met, is_limits_file), on each kit, and for every limit kind of that row:
  max      a figure just inside (passes) and one just past (fails);
  min      the same on the low side;
  abs_max  both, on both signs;
  value    the value itself passes, and a figure just above and one just below fail.
"Just" is 0.1 % of the limit (STEP_REL) for a measured figure, one count for a count (an integer
limit: bits, errors, steps), and STEP_ZERO (1e-6 in the row's unit) for a measured figure whose
limit is 0.  The count's inside case is the limit itself.

Each figure goes through the check the flow uses (GATES below: cotile.check.check on a results
file, cotile.store.check, the Monte Carlo's checks, the top-level bench's verdict, the sign-off
verdicts), built into a synthetic result of the shape that check reads: no simulation.  A row
held by more than one check has a gate for each.  A row with no gate fails (test_every_limit_row
_has_a_gate and the row's own cases), so a new row gets its cases, and a failing test until its
gate is named here.

Derived limits (spec/mc.toml offset_*) are computed by the code (mc.offset_limits) from PRED,
a fixed set of hand predictions (the figures of tests/test_mc.py), and the cases use that value.
The supply row's limits are edges the benches must reach (REACH): there the figure is the lowest
and highest supply run, and passing lies beyond the edge.
"""
from __future__ import annotations

import tomllib
from pathlib import Path

import numpy as np
import pytest

from synthetic import drawn_layout, osc_results, set_drawn_area, trim_run, write_results
from cotile import check, faults, mc, spec, store, top
from cotile.analysis import period
from cotile.kits import get_kit
from cotile.signoff import flow as signoff_flow
from cotile.signoff import klayout, magic, netgen, postlayout, postlayout_osc, rules
from cotile.signoff import store as signoff_store
from cotile.sim import measure

ROOT = Path(__file__).resolve().parents[1]
SPEC_DIR = ROOT / "spec"
KITS = ("sky130", "sg13g2")
STEP_REL = 1e-3          # 0.1 % of the limit
STEP_ZERO = 1e-6         # a measured figure against a zero limit: this fixed step (row's unit)
NOT_LIMITS = {           # spec files that hold no limits
    "unmet": "the one list of unmet figures (issue 11)",
    "conditions": "the conditions the benches run (issue 11 item 5); their limits are the other files'",
}


def is_limits_file(path: Path) -> bool:
    """spec/<name>.toml holds limits unless it is the unmet list or an older list of misses
    (a name ending in "misses", being replaced by the unmet list in issue 11)."""
    return path.stem not in NOT_LIMITS and not path.stem.endswith("misses")
REACH = {("oscillator", "supply")}
PRED = dict(v_ref_mV=151.2, t_ramp_us=13.85, tc_f_ppm=3.7)


# ------------------------------------------------------------------ the rows and their limits
def limit_rows():
    """(file stem, row) for every row of every spec file that holds limits."""
    out = []
    for path in sorted(SPEC_DIR.glob("*.toml")):
        if not is_limits_file(path):
            continue
        for row in tomllib.loads(path.read_text()).get("row", []):
            out.append((path.stem, row))
    return out


def _offset_lim(kit):
    return mc.offset_limits(PRED, kit)


DERIVED = {   # derived rows: the limit the code computes
    ("mc", "offset_static"): lambda kit: {"abs_max": _offset_lim(kit)["static_max_V"]},
    ("mc", "offset_systematic"): lambda kit: {"abs_max": _offset_lim(kit)["systematic_max_V"]},
    ("mc", "offset_drift"): lambda kit: {"abs_max": _offset_lim(kit)["drift_max_pct"]},
    ("mc", "ota_gain"): lambda kit: {"min": _offset_lim(kit)["gain_min"]},
}


def _store_spec():
    return store.load_spec()


def limits(stem: str, row: dict, kit: str) -> dict:
    """The row's limit on the kit in plain kinds (min, max, abs_max, value)."""
    if "derived" in row:
        return DERIVED[(stem, row["id"])](kit)
    lim = spec.limit(stem, row["id"], kit)
    if stem == "store":
        lim = store.limit_of(lim, _store_spec()["oscillator"]["i_osc"], get_kit(kit).vdd_nom)
    return lim


def _is_count(v) -> bool:
    return isinstance(v, int) and not isinstance(v, bool)


def cases(lim: dict, reach: bool = False):
    """(kind, side, figure, passes) just inside and just past each limit kind."""
    out = []
    for kind, L in lim.items():
        step = 1 if _is_count(L) else (abs(L) * STEP_REL if L != 0 else STEP_ZERO)
        inner = 0 if _is_count(L) else step          # a count: the limit itself is inside
        if kind == "max":
            out += [(kind, "inside", L - inner, True), (kind, "past", L + step, False)]
        elif kind == "min":
            out += [(kind, "inside", L + inner, True), (kind, "past", L - step, False)]
        elif kind == "abs_max":
            out += [(kind, "inside+", L - inner, True), (kind, "inside-", -(L - inner), True),
                    (kind, "past+", L + step, False), (kind, "past-", -(L + step), False)]
        elif kind == "value":
            out += [(kind, "exact", L, True), (kind, "above", L + step, False), (kind, "below", L - step, False)]
        else:
            raise AssertionError(f"limit kind {kind} has no cases: add it to cases()")
    if reach:   # an edge to reach: the pass side is beyond it
        out = [(k, s, (2 * lim[k] - x), p) for k, s, x, p in out]
    return out


# ------------------------------------------------------------------ oscillator: cotile.check
def _pvt_row(res, corner, temp, vdd_key):
    v = res["vdd"][vdd_key]
    return next(r for r in res["pvt"][corner] if r["temp"] == temp and r["vdd"] == v)


def _set_supply(res, kind, x):
    key = {"min": "min", "max": "max"}[kind]
    old = res["vdd"][key]
    for rows in res["pvt"].values():
        for r in rows:
            if r["vdd"] == old:
                r["vdd"] = x


OSC_PLACE = {   # row id -> place(results, limit kind, figure x): where cotile.check.measured reads it
    "supply": _set_supply,
    "f_trim": lambda r, k, x: _pvt_row(r, "ss", 37.0, "nom").update(err_pct=x),
    "f_pvt": lambda r, k, x: _pvt_row(r, "ff", 20.0, "min").update(err_pct=x),
    "i_total": lambda r, k, x: trim_run(r, "ss").update(i_total=x * 1e-9),
    "i_typ": lambda r, k, x: _pvt_row(r, "tt", 37.0, "nom").update(i_total=x * 1e-9),
    "i_ratio": lambda r, k, x: r["itemp"]["ff"][0].update(i_total=r["itemp"]["ff"][1]["i_total"] / x),
    "t_edge": lambda r, k, x: r["nominal"].update(t_edge=x * 1e-9),
    "duty": lambda r, k, x: r["nominal"].update(duty=x / 100),
    "enable": lambda r, k, x: r["enable"].update(runts=[(1e-6, 2e-7)] * x),
    # the row judges the upper end of the rms's confidence interval: the rms placed so that end is x
    "jitter": lambda r, k, x: r["jitter"].update(rms_pct=x / measure.jitter_interval(dict(r["jitter"], rms_pct=1.0))[1]),
    "area": lambda r, k, x: r["design"]["predictions"].update(area_mm2=x),    # a kit with no layout
    "startup": lambda r, k, x: r["startup"]["min"].update(t_settled=x * 1e-6),
    "calibrable": lambda r, k, x: r["calibration"]["ss"].update(calib_margin=[0.4, x]),
}
OSC_LAYOUT_PLACE = {   # row id -> place(layout record, kind, x) on a laid-out kit (synthetic.drawn_layout)
    "area": lambda lay, k, x: set_drawn_area(lay, x),
}


def row_passes(text: str, item: str) -> bool:
    lines = [ln for ln in text.splitlines() if ln.startswith(f"| {item} |")]
    assert len(lines) == 1, f"row '{item}' not once in the check table:\n{text}"
    assert lines[0].rstrip().endswith(("PASS |", "FAIL |")), lines[0]
    return lines[0].rstrip().endswith("PASS |")


def osc_check(rid):
    def gate(kit, kind, x, tmp):
        res, lay = osc_results(kit), drawn_layout(kit)
        if lay is not None and rid in OSC_LAYOUT_PLACE:
            OSC_LAYOUT_PLACE[rid](lay, kind, x)
        else:
            OSC_PLACE[rid](res, kind, x)
        _, text = check.check(kit, write_results(tmp, res, lay))
        return {"check.check": row_passes(text, spec.row("oscillator", rid)["item"])}
    return gate


def cal_summary(kit, err=0.1, margins=(0.4, 0.4)):
    c = dict(cal=dict(ok=True, calib_margin=list(margins), in_range=True, code=128), err_max_pct=err, rows=[])
    return mc._cal_summary(c, kit)


def f_trim_others(kit, kind, x, tmp):
    return {"top.frequency_ok": top.frequency_ok(x, top.f_trim_limit(kit)),
            "postlayout_osc.verdict": postlayout_osc.verdict(128.0, x, 100e-9, kit) == [],
            "faults.calibrated_error (trim point)": not faults.calibrated_error_caught(x, 0.0, kit)}


def f_pvt_others(kit, kind, x, tmp):
    return {"mc calibrated error": cal_summary(kit, err=x)["err_ok"],
            "faults.calibrated_error (20-42 C)": not faults.calibrated_error_caught(0.0, x, kit)}


def i_total_others(kit, kind, x, tmp):
    return {"postlayout_osc.verdict": postlayout_osc.verdict(128.0, 0.0, x * 1e-9, kit) == []}


def calibrable_others(kit, kind, x, tmp):
    return {"mc.calibrability_check upper": mc.calibrability_check((x, 0.4), kit),
            "mc.calibrability_check lower": mc.calibrability_check((0.4, x), kit),
            "mc calib_ok": cal_summary(kit, margins=(0.4, x))["calib_ok"]}


# ------------------------------------------------------------------ store: cotile.store.check
def store_result(kit: str, **over) -> dict:
    k = get_kit(kit)
    d = dict(drv_corners=0.30, drv_corners_at="ss@-15", drv_mc=0.31, drv_worst=0.31, drv_margin=0.13,
             snm_hold_min=0.6 * k.vdd_nom, leak_awake=7e-9, leak_awake_at="x", leak_ret=2e-9, leak_ret_at="x",
             leak_complete=True, pattern_errors=0, loader_errors=0, open_rwl_caught=True,
             collapse_caught=True, retention_lost_vret=0, retention_lost_control=[32, 32], drv_hold_lost=0)
    d.update(over)
    v_ret = store.design_choice(kit, _store_spec())["v_ret"]
    return dict(kit=kit, form="short", cell=dict(name="cell"), v_ret=v_ret, vdd=k.vdd_nom, derived=d,
                pattern={"a": {}}, loader={"b": {}})


STORE_PLACE = {
    "v_ret": lambda res, x: res.update(v_ret=x),
    "drv_margin": lambda res, x: res["derived"].update(drv_margin=x),
    "pattern": lambda res, x: res["derived"].update(pattern_errors=x),
    "retention": lambda res, x: res["derived"].update(retention_lost_vret=x),
    "drv_hold": lambda res, x: res["derived"].update(drv_hold_lost=x),
    "leak_ret": lambda res, x: res["derived"].update(leak_ret=x),
    "leak_awake": lambda res, x: res["derived"].update(leak_awake=x),
    "snm_hold": lambda res, x: res["derived"].update(snm_hold_min=x),
    "loader": lambda res, x: res["derived"].update(loader_errors=x),
}


def store_check(rid):
    def gate(kit, kind, x, tmp):
        res = store_result(kit)
        STORE_PLACE[rid](res, x)
        _, text = store.check(res)
        assert any(ln.startswith(f"| {rid} |") for ln in text.splitlines()), text
        return {"store.check": rid not in store.failed_rows(text)}
    return gate


def extracted_patterns(kit, kind, x, tmp):
    ok = dict(ok=True, errors=0)
    return {f"signoff.store.patterns_pass ({g})": signoff_store.patterns_pass(
        {h: (dict(ok=True, errors=x) if h == g else ok) for h in signoff_store.PATTERN_GROUPS}, kit)
        for g in signoff_store.PATTERN_GROUPS}


# ------------------------------------------------------------------ Monte Carlo
def _offsets(x_at: float, x):
    return {str(t): (x if t == x_at else 0.0) for t in mc.offset_temps()}


def offset_static(kit, kind, x, tmp):
    lim = _offset_lim(kit)
    out = {}
    for t in mc.offset_temps():
        fig = dict(offset_V=_offsets(t, x), offset_37_V=x if t == 37.0 else 0.0, drift_pct=0.0)
        out[f"mc.offset_check at {t:g} C"] = mc.offset_check(fig, lim)["ok"]
    return out


def offset_systematic(kit, kind, x, tmp):
    lim = _offset_lim(kit)
    return {f"mc.systematic_offset_check at {t:g} C": mc.systematic_offset_check(dict(offset_V=_offsets(t, x)), lim)
            for t in mc.offset_temps()}


def offset_drift(kit, kind, x, tmp):
    fig = dict(offset_V=_offsets(37.0, 0.0), offset_37_V=0.0, drift_pct=x)
    return {"mc.offset_check": mc.offset_check(fig, _offset_lim(kit))["ok"]}


def ota_gain(kit, kind, x, tmp):
    """The gain at one temperature (the others high), through the bench's own figures: the two
    operating points' outputs, mc.ota_gain, then the checks the Monte Carlo and the fault use."""
    lim = _offset_lim(kit)
    out = {}
    for t in mc.offset_temps():
        g = {str(u): (mc.ota_gain(2e-3, 2e-3 - mc.GAIN_STEP / (1 + x)) if u == t else 1e4) for u in mc.offset_temps()}
        fig = dict(offset_V=_offsets(37.0, 0.0), offset_37_V=0.0, drift_pct=0.0, gain=g)
        out[f"mc.gain_check at {t:g} C"] = mc.gain_check(fig, lim)
        out[f"mc.offset_check at {t:g} C"] = mc.offset_check(fig, lim)["ok"]
    return out


def ladder(n_flat: int, lsb=20e3, r0=2.48e6):
    """An ideal R(N) with n_flat steps made flat (R(N+1) = R(N)): the edge of monotonic."""
    r = r0 + lsb * np.arange(256)
    for code in (127, 63, 191, 31)[:n_flat]:
        r[code + 1:] -= lsb
    return r


def ladder_monotonic(kit, kind, x, tmp):
    r = ladder(x)
    codes = postlayout.rref_conditions()["codes"]
    steps = [r[b] - r[a] for a, b in zip(codes, codes[1:])]
    return {"mc.monotonicity": mc.monotonicity(r)["ok"], "signoff.postlayout.monotonic": postlayout.monotonic(steps)}


def trim_code(kit, kind, x, tmp):
    return {"period.code_in_range": period.code_in_range(x),
            "postlayout_osc.verdict": postlayout_osc.verdict(x, 0.0, 100e-9, kit) == []}


# ------------------------------------------------------------------ top-level bench
def _phase1(kit, loader=0, dout=(0, 0), ladder_=(0, 0), levels=None, drift=None):
    vdd = get_kit(kit).vdd_nom
    samples = {label: dict(dout_errors=dout[i], complement_ok=True, ladder_errors=ladder_[i])
               for i, label in enumerate(("read", "end"))}
    levels = levels or [0.0, vdd, 0.0, vdd, 0.0, 0.0, vdd, 0.0]
    drift = drift or [1e-4] * 8
    return top.phase1_verdict(loader, samples, levels, drift, vdd)


def top_loader(kit, kind, x, tmp):
    return {"top.phase1_verdict bits": _phase1(kit, loader=x)[0]}


def top_dout(kit, kind, x, tmp):
    return {"top.phase1_verdict bits (after the read)": _phase1(kit, dout=(x, 0))[0],
            "top.phase1_verdict bits (end of hold)": _phase1(kit, dout=(0, x))[0]}


def top_ladder(kit, kind, x, tmp):
    return {"top.phase1_verdict bits (after the read)": _phase1(kit, ladder_=(x, 0))[0],
            "top.phase1_verdict bits (end of hold)": _phase1(kit, ladder_=(0, x))[0]}


def top_margin(kit, kind, x, tmp):
    vdd = get_kit(kit).vdd_nom
    lo = [0.0] * 8
    lo[3] = x * vdd
    hi = [vdd] * 8
    hi[5] = vdd - x * vdd
    return {"top.phase1_verdict levels (low rail)": _phase1(kit, levels=lo)[1],
            "top.phase1_verdict levels (high rail)": _phase1(kit, levels=hi)[1]}


def top_drift(kit, kind, x, tmp):
    d = [1e-4] * 8
    d[6] = x
    return {"top.phase1_verdict levels": _phase1(kit, drift=d)[1]}


# ------------------------------------------------------------------ sign-off
def _store_result(**kw):
    r = signoff_store.Result("store", "store_4x8", Path("x.gds"), 1.0, (1.0, 1.0))
    for k, v in dict(dict(magic_drc=0, klayout_drc=0, lvs_clean=True), **kw).items():
        setattr(r, k, v)
    return r


def drc_magic(kit, kind, x, tmp):
    return {"magic.DrcResult.clean": magic.DrcResult(x, {}, Path("log")).clean,
            "signoff.store.Result.clean": _store_result(magic_drc=x).clean}


def drc_klayout(kit, kind, x, tmp):
    return {"klayout.KlayoutDrc.clean": klayout.KlayoutDrc(x, {}, Path("report")).clean,
            "signoff.store.Result.clean": _store_result(klayout_drc=x).clean}


def _lvs(**kw):
    a = dict(match=True, property_errors=False, pin_errors=False, black_boxes=())
    a.update(kw)
    return netgen.LvsResult(a["match"], a["property_errors"], a["pin_errors"], Path("report"), "", a["black_boxes"])


def lvs_mismatch(kit, kind, x, tmp):
    return {"netgen.LvsResult.clean": _lvs(match=not x).clean}


def lvs_property(kit, kind, x, tmp):
    return {"netgen.LvsResult.clean": _lvs(property_errors=bool(x)).clean}


def lvs_pins(kit, kind, x, tmp):
    return {"netgen.LvsResult.clean": _lvs(pin_errors=bool(x)).clean}


def lvs_black_boxes(kit, kind, x, tmp):
    return {"netgen.LvsResult.clean": _lvs(black_boxes=tuple(f"cell{k}" for k in range(x))).clean}


def layout_rules(kit, kind, x, tmp):
    return {"rules.clean": rules.clean([f"violation {k}" for k in range(x)])}


def chain_wiring(kit, kind, x, tmp):
    out = {}
    for net in (signoff_flow.CHAIN_SLOW_NETS[0], signoff_flow.CHAIN_SLOW_NETS[-1]):
        per = {n: {"vss": 5.0, "vdd": 1.0} for n in signoff_flow.CHAIN_SLOW_NETS}
        per[net] = {"vss": x / 2, "vref": x / 4, "vdd": x / 4}
        out[f"signoff.flow.chain_wiring_check ({net})"] = signoff_flow.chain_wiring_check(per)[0]
    return out


# ------------------------------------------------------------------ every row -> its gates
GATES = {
    **{("oscillator", rid): [osc_check(rid)] for rid in OSC_PLACE},
    **{("store", rid): [store_check(rid)] for rid in STORE_PLACE},
    ("mc", "offset_static"): [offset_static],
    ("mc", "offset_systematic"): [offset_systematic],
    ("mc", "offset_drift"): [offset_drift],
    ("mc", "ota_gain"): [ota_gain],
    ("mc", "ladder_monotonic"): [ladder_monotonic],
    ("mc", "trim_code"): [trim_code],
    ("top", "loader_errors"): [top_loader],
    ("top", "dout_errors"): [top_dout],
    ("top", "ladder_errors"): [top_ladder],
    ("top", "handover_margin"): [top_margin],
    ("top", "handover_drift"): [top_drift],
    ("signoff", "drc_magic"): [drc_magic],
    ("signoff", "drc_klayout"): [drc_klayout],
    ("signoff", "lvs_mismatch"): [lvs_mismatch],
    ("signoff", "lvs_property_errors"): [lvs_property],
    ("signoff", "lvs_pin_errors"): [lvs_pins],
    ("signoff", "lvs_black_boxes"): [lvs_black_boxes],
    ("signoff", "layout_rules"): [layout_rules],
    ("signoff", "chain_wiring"): [chain_wiring],
}
GATES[("oscillator", "f_trim")].append(f_trim_others)
GATES[("oscillator", "f_pvt")].append(f_pvt_others)
GATES[("oscillator", "i_total")].append(i_total_others)
GATES[("oscillator", "calibrable")].append(calibrable_others)
GATES[("store", "pattern")].append(extracted_patterns)


def _params():
    out = []
    for stem, row in limit_rows():
        for kit in KITS:
            key = (stem, row["id"])
            try:
                lim = limits(stem, row, kit)
            except KeyError:
                lim = {}
            for kind, side, x, passes in cases(lim, key in REACH) or [("-", "-", None, None)]:
                out.append(pytest.param(stem, row["id"], kit, kind, x, passes,
                                        id=f"{stem}-{row['id']}-{kit}-{kind}-{side}"))
    return out


CASES = _params()


@pytest.mark.parametrize("stem, rid, kit, kind, x, passes", CASES)
def test_gate_case(stem, rid, kit, kind, x, passes, tmp_path):
    gates = GATES.get((stem, rid))
    assert gates, f"spec/{stem}.toml row {rid} has no gate in tests/test_gates.py GATES"
    assert x is not None, f"spec/{stem}.toml row {rid} has no limit on {kit}"
    verdicts = {}
    for g in gates:
        verdicts.update(g(kit, kind, x, tmp_path))
    assert verdicts
    wrong = {name: v for name, v in verdicts.items() if v is not passes}
    assert not wrong, (f"spec/{stem}.toml {rid} on {kit}, {kind} figure {x!r} should "
                       f"{'pass' if passes else 'fail'}: {wrong}")


def test_every_limit_row_has_a_gate_and_a_limit():
    rows = limit_rows()
    assert rows
    for stem, row in rows:
        assert (stem, row["id"]) in GATES, f"spec/{stem}.toml row {row['id']} has no gate"
        for field in ("item", "unit", "reason"):
            assert str(row.get(field, "")).strip(), f"spec/{stem}.toml row {row['id']}: no {field}"
        for kit in KITS:
            lim = limits(stem, row, kit)
            assert lim, f"spec/{stem}.toml row {row['id']} has no limit on {kit}"
            if "derived" in row:
                assert set(lim) == {row["derived"]}, (stem, row["id"], lim)


def test_no_gate_for_a_row_that_is_gone():
    ids = {(stem, row["id"]) for stem, row in limit_rows()}
    assert set(GATES) - ids == set()


def test_every_spec_file_is_limits_or_a_named_list():
    for path in SPEC_DIR.glob("*.toml"):
        if is_limits_file(path):
            assert tomllib.loads(path.read_text()).get("row"), f"{path.name}: no [[row]] of limits"


def test_the_cases_are_just_inside_and_just_past():
    """The generator itself: 0.1 % of a limit, one count, STEP_ZERO on a zero limit."""
    got = {(k, s): x for k, s, x, _ in cases({"max": 150.0})}
    assert got == {("max", "inside"): pytest.approx(149.85), ("max", "past"): pytest.approx(150.15)}
    got = {(k, s): x for k, s, x, _ in cases({"max": 0})}
    assert got == {("max", "inside"): 0, ("max", "past"): 1}
    got = {(k, s): x for k, s, x, _ in cases({"min": 0.0})}
    assert got == {("min", "inside"): STEP_ZERO, ("min", "past"): -STEP_ZERO}
    got = {s: x for _, s, x, _ in cases({"abs_max": 0.3})}
    assert got == {"inside+": pytest.approx(0.2997), "inside-": pytest.approx(-0.2997),
                   "past+": pytest.approx(0.3003), "past-": pytest.approx(-0.3003)}
    got = {s: (x, p) for _, s, x, p in cases({"min": 1.62}, reach=True)}
    assert got["inside"][0] < 1.62 and got["inside"][1] and got["past"][0] > 1.62 and not got["past"][1]


def test_the_base_results_pass_every_gate(tmp_path):
    """The synthetic results the cases start from pass their checks as a whole, so each case's
    verdict is the figure's own."""
    for kit in KITS:
        (tmp_path / kit).mkdir()
        _, text = check.check(kit, write_results(tmp_path / kit, osc_results(kit), drawn_layout(kit)))
        for r in check.load_spec():
            if r["id"] in OSC_PLACE:
                assert row_passes(text, r["item"]), (kit, r["id"], text)
        misses, text = store.check(store_result(kit))
        assert misses == 0, text
        assert _phase1(kit) == (True, True)


def test_top_evaluate_store_reads_its_figures_from_the_waveforms():
    """The flow's phase-1 evaluation on a synthetic waveform (no simulation): the word handed over
    passes; a handed-over level just past the margin, and one loader bit wrong, each fail."""
    from types import SimpleNamespace
    kit = get_kit("sky130")
    vdd, code = kit.vdd_nom, 0x5A
    word = top.word_of(code)
    st = top.stimulus(kit, code, 0.55, words=4)
    view = SimpleNamespace(loader_stage="ld{}", ladder_gate_n="gn{}")
    t_park = st.t
    t_end = t_park + top.T_HOLD

    def run_with(level_of=None, loader_flip=0):
        time_ = np.array([0.0, st.reads[0][0], t_park + 0.2 * top.T_HOLD, t_end])
        cols = {"time": time_}
        for b in range(16):
            bit = (word >> b) & 1
            cols[f"v(ld{b})"] = np.full(4, vdd * (bit ^ ((loader_flip >> b) & 1)))
        for b in range(8):
            v = vdd * ((code >> b) & 1)
            if level_of and b in level_of:
                v = level_of[b]
            cols[f"v(code{b})"] = np.full(4, v)
            cols[f"v(chk{b})"] = np.full(4, vdd * ((~code >> b) & 1))
            cols[f"v(gn{b})"] = np.full(4, vdd * (1 - ((code >> b) & 1)))
        return SimpleNamespace(ok=True, cpu=0.0, seconds=0.0, folder=Path("."), table=lambda: cols)

    meta = dict(code=code, word=word, stim=st, osc_nets=[f"code{b}" for b in range(8)], t_park=t_park,
                t_hold=top.T_HOLD, t_stop=t_end)   # as top.store_case
    margin = spec.value("top", "handover_margin", "max")
    assert top.evaluate_store(run_with(), meta, view, vdd)["ok"]
    assert top.evaluate_store(run_with({0: vdd * margin * (1 - STEP_REL)}), meta, view, vdd)["ok"]
    assert not top.evaluate_store(run_with({0: vdd * margin * (1 + STEP_REL)}), meta, view, vdd)["ok"]
    assert not top.evaluate_store(run_with(loader_flip=1 << 9), meta, view, vdd)["ok"]
