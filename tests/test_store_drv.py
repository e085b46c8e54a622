"""Which side of the sweep step the data-retention voltage lies on, and the margin row that uses
it (issue 31, case c-drv-sweep-side).  No simulation: planted sweeps through cotile.analysis.sram.drv
and planted results through the store's own aggregation (store.derived) and check (store.check)."""
import math
import re
import tomllib
from pathlib import Path

import pytest

from cotile import store
from cotile.analysis import sram

CASE = Path(__file__).resolve().parent / "fixtures" / "c-drv-sweep-side"
CASES = tomllib.loads((CASE / "sweeps.toml").read_text())["case"]
CORNERS = [f"{c}@{t:g}" for c in ("tt", "ss", "ff", "snfp", "fnsp") for t in (-15.0, 27.0, 55.0)]


def _fails_at(case):
    return None if case["fails_at"] == "none" else case["fails_at"]


# ----------------------------------------------------------------------------- the case's table
def test_the_fixture_is_the_case_table():
    """sweeps.toml holds the README's table: same supplies, SNM and expected text, case by case."""
    rows = [ln for ln in (CASE / "README.md").read_text().splitlines() if re.match(r"^\| \d+ \|", ln)]
    assert len(rows) == len(CASES) == 4
    for ln, case in zip(rows, CASES):
        cid, sup, snm, expected = [x.strip() for x in ln.strip("|").split("|")]
        assert int(cid) == case["id"]
        assert [float(x) for x in sup.split(",")] == case["supplies"]
        assert [float(x) for x in snm.split(",")] == case["snm"]
        assert expected == case["expected"]


@pytest.mark.parametrize("case", CASES, ids=lambda c: f"case{c['id']}")
@pytest.mark.parametrize("floor", ["zero", "butterfly step"])
def test_case_sweeps_through_drv(case, floor):
    sup, snm = case["supplies"], case["snm"]
    f = 0.0 if floor == "zero" else store.snm_floor(sup)
    d = sram.drv(sup, snm, floor=f)
    assert (d.v, d.fails_at) == (case["drv"], _fails_at(case))
    # a supply at which the cell holds, never the failing one below it
    assert snm[sup.index(d.v)] > 0
    if d.fails_at is not None:
        assert snm[sup.index(d.fails_at)] == 0 and d.v > d.fails_at
        assert not d.bounded and d.text() == f"{d.v:.3f}"
    else:
        assert d.bounded and d.text() == f"<= {d.v:.3f}"          # at most, and said so
    # the order the points come in does not matter
    assert sram.drv(sup[::-1], snm[::-1], floor=f if floor == "zero" else f[::-1]) == d


def test_the_walk_from_the_top_stops_at_the_first_failure():
    """A holding island below the first failure from the top does not count, however it is reached
    (case 4 with one more island below)."""
    sup = [0.10, 0.15, 0.20, 0.25, 0.30]
    snm = [0.0, 0.010, 0.0, 0.020, 0.050]
    assert sram.drv(sup, snm) == sram.Drv(0.25, 0.20)
    assert sram.drv(sup, [0.010, 0.0] + snm[2:]) == sram.Drv(0.25, 0.20)


# ----------------------------------------------------------------------------- planted results
def _result(cells: dict, samples: list, v_ret: float = 0.40, kit: str = "sky130") -> dict:
    """A store result whose every row but the DRV's passes, through store.derived."""
    res = dict(kit=kit, form="short", cell=dict(name="cell"), v_ret=v_ret, vdd=1.8 if kit == "sky130" else 1.2,
               store_array=[16, 16], cells=cells, mc=dict(corner="ss", temp=-15.0, samples=samples),
               leak={}, pattern={"p": dict(ok=True, errors=0)}, loader={"l": dict(ok=True, errors=0)},
               controls={"planted_open_rwl": dict(ok=True, errors=1), "control_collapse": dict(ok=True, errors=16)},
               retention={})
    res["derived"] = store.derived(res)
    return res


def _cells(drvs: dict, default=(0.25, 0.20)) -> dict:
    """Every corner point at `default` (DRV, fails at) but those given."""
    return {k: dict(drv=drvs.get(k, default)[0], drv_fails_at=drvs.get(k, default)[1], snm_nom=0.6,
                    leak_nom=1e-12, leak_ret=1e-12, held=True) for k in CORNERS}


def _samples(drvs: list) -> list:
    return [dict(seed=i + 1, drv=v, drv_fails_at=round(v - 0.01, 4), snm_nom=0.6) for i, v in enumerate(drvs)]


def _margin_row(res: dict) -> str:
    _, text = store.check(res)
    (row,) = [ln for ln in text.splitlines() if ln.startswith("| drv_margin |")]
    return row


def _passes(res: dict) -> bool:
    return _margin_row(res).rstrip().endswith("| PASS |")


@pytest.mark.parametrize("case", CASES, ids=lambda c: f"case{c['id']}")
@pytest.mark.parametrize("term", ["corners", "monte carlo"])
def test_case_sweeps_through_the_margin_row(case, term):
    """Each case's sweep read by drv() is the worst DRV of one term of the margin row (retention
    supply 0.40 V, >= 0.10 V): case 2 fails it (0.09 V), case 4 sits on the limit and passes on the
    grid, case 3 is a bound and says so."""
    d = sram.drv(case["supplies"], case["snm"], floor=store.snm_floor(case["supplies"]))
    if term == "corners":
        res = _result(_cells({"ss@-15": (d.v, d.fails_at)}, default=(0.10, None)), _samples([0.10, 0.10]))
    else:
        res = _result(_cells({}, default=(0.10, None)), [dict(seed=1, drv=0.10, drv_fails_at=None, snm_nom=0.6),
                                                          dict(seed=2, drv=d.v, drv_fails_at=d.fails_at, snm_nom=0.6)])
    margin = round(0.40 - case["drv"], 3)
    assert res["derived"]["drv_worst"] == case["drv"]
    assert res["derived"]["drv_margin"] == margin
    assert _passes(res) == case.get("margin_passes", margin >= 0.10 - 1e-12)
    row = _margin_row(res)
    if d.bounded:
        assert f"<= {d.v:.3f} V" in row
    else:
        assert f"{d.v:.3f} V" in row and f"fails at {d.fails_at:.3f}" in row


@pytest.mark.parametrize("v_ret,drv,ok", [
    (0.40, 0.30, True),     # on the limit; in binary 0.10000000000000003
    (0.70, 0.60, True),     # on the limit; in binary 0.09999999999999998: the grid passes it
    (0.40, 0.29, True),     # one 10 mV step inside
    (0.40, 0.31, False),    # one 10 mV step past (case 2)
    (0.70, 0.61, False),
    (0.40, 0.299, True),    # 1 mV inside
    (0.40, 0.301, False),   # 1 mV past
    (0.55, 0.45, True),     # sky130: 50 mV corner grid, on the limit
    (0.55, 0.46, False),
])
def test_the_margin_at_the_limit_is_decided_on_the_grid(v_ret, drv, ok):
    assert (0.70 - 0.60 < 0.10) and (0.40 - 0.30 > 0.10)          # the float trap, both sides
    for term in ("corners", "monte carlo"):
        cells = _cells({"fnsp@55": (drv, round(drv - 0.05, 4))} if term == "corners" else {}, default=(0.10, 0.05))
        samples = _samples([0.10, drv] if term == "monte carlo" else [0.10, 0.10])
        res = _result(cells, samples, v_ret=v_ret)
        assert res["derived"]["drv_margin"] == round(v_ret - drv, 3)
        assert _passes(res) is ok, (term, _margin_row(res))


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("term", ["corners", "monte carlo"])
def test_one_point_just_past_while_the_rest_pass(term, where):
    """One corner point or one Monte Carlo sample 10 mV past the limit, the others well inside,
    in both orders: the row fails, and it names that point; 10 mV lower it passes.  Fails if the
    worst DRV were taken as the least."""
    for bad, ok in ((0.31, False), (0.30, True)):
        if term == "corners":
            k = CORNERS[0] if where == "first" else CORNERS[-1]
            res = _result(_cells({k: (bad, round(bad - 0.05, 4))}, default=(0.20, 0.15)), _samples([0.22] * 8))
            assert res["derived"]["drv_corners_at"] == k
        else:
            mc = [0.22] * 7
            mc.insert(0 if where == "first" else 7, bad)
            res = _result(_cells({}, default=(0.20, 0.15)), _samples(mc))
            assert res["derived"]["drv_mc_at"] == f"seed {1 if where == 'first' else 8}"
        assert res["derived"]["drv_worst"] == bad
        assert _passes(res) is ok, _margin_row(res)


def test_worst_drv_is_the_greatest_in_both_orders():
    for a, b in ((0.25, 0.35), (0.35, 0.25)):
        w = store.drv_worst_of({"tt@27": dict(drv=a), "ss@-15": dict(drv=b)},
                               [dict(seed=1, drv=a - 0.05), dict(seed=2, drv=b - 0.05)])
        assert w["drv_corners"] == 0.35 and w["drv_mc"] == pytest.approx(0.30) and w["drv_worst"] == 0.35
        assert w["drv_corners_at"] == ("ss@-15" if b > a else "tt@27")
    # the Monte Carlo's worst above the corners' and the other way round
    assert store.drv_worst_of({"x": dict(drv=0.3)}, [dict(seed=1, drv=0.4)])["drv_worst"] == 0.4
    assert store.drv_worst_of({"x": dict(drv=0.4)}, [dict(seed=1, drv=0.3)])["drv_worst"] == 0.4


def test_a_tie_on_the_grid_goes_to_the_thinner_lobe_in_both_orders():
    """sg13g2 2026-12-17: tt 55 C and snfp -15 C both 0.25 V, SNM there 38.5 and 9.9 mV: the worst
    point (where the Monte Carlo runs) is snfp -15 C, whichever comes first; a higher DRV still wins."""
    a, b = ("tt@55", dict(drv=0.25, snm_drv=0.0385)), ("snfp@-15", dict(drv=0.25, snm_drv=0.0099))
    assert store.worst_drv_key(dict([a, b])) == "snfp@-15" == store.worst_drv_key(dict([b, a]))
    c = ("ss@55", dict(drv=0.30, snm_drv=0.050))
    assert store.worst_drv_key(dict([a, b, c])) == "ss@55" == store.worst_drv_key(dict([c, b, a]))
    w = store.drv_worst_of(dict([a, b]), [dict(seed=1, drv=0.29, snm_drv=0.004), dict(seed=2, drv=0.29, snm_drv=0.002)])
    assert w["drv_corners_at"] == "snfp@-15" and w["drv_mc_at"] == "seed 2"


# ----------------------------------------------------------------------------- garbled and undecided
@pytest.mark.parametrize("sup,snm,what", [
    ([], [], "empty"),
    ([0.1, 0.2, 0.3], [0.0, float("nan"), 0.05], "NaN"),
    ([0.1, float("nan"), 0.3], [0.0, 0.02, 0.05], "NaN"),
    ([0.1, 0.2, 0.3], [0.0, 0.02], "supplies"),
    ([0.1, 0.2, 0.2], [0.0, 0.02, 0.03], "repeats"),
    ([0.1, 0.2, 0.3], [0.0, 0.02, 0.0], "top of the supply sweep"),       # no point holds: undecided
    ([0.1, 0.2, 0.3], [0.0, 0.0, 0.0], "top of the supply sweep"),
])
def test_a_garbled_or_undecided_sweep_is_an_error_never_a_figure(sup, snm, what):
    with pytest.raises(sram.StoreError, match=what):
        sram.drv(sup, snm)


def test_a_nan_floor_is_an_error():
    with pytest.raises(sram.StoreError, match="NaN"):
        sram.drv([0.1, 0.2], [0.01, 0.02], floor=[0.001, float("nan")])


@pytest.mark.parametrize("garble", ["no samples", "no corners", "NaN corner", "NaN sample", "None sample"])
def test_a_missing_or_nan_drv_fails_the_margin_row(garble):
    cells, samples = _cells({}), _samples([0.3, 0.3])
    if garble == "no samples":
        samples = []
    elif garble == "no corners":
        cells = {}
    elif garble == "NaN corner":
        cells["ss@-15"]["drv"] = float("nan")
    elif garble == "NaN sample":
        samples[1]["drv"] = float("nan")
    else:
        samples[0]["drv"] = None
    res = _result(cells, samples)
    assert res["derived"]["drv_margin"] is None
    row = _margin_row(res)
    assert row.rstrip().endswith("| FAIL |") and "undecided" in row


def test_margin_helpers_refuse_nan():
    assert not sram.at_least(float("nan"), 0.1) and not sram.at_least(None, 0.1)
    with pytest.raises(sram.StoreError):
        sram.mv(float("nan"))
    with pytest.raises(sram.StoreError):
        sram.drv_margin(0.4, float("nan"))


# ----------------------------------------------------------------------------- the SNM floor
def test_a_lobe_below_one_butterfly_step_does_not_hold():
    """sky130 tt 27 C as the cell bench measured it (2026-12-17, 25 mV grid): at 0.25 V the SNM is
    0.04 mV, below one input step (3.1 mV), and a 200 ms transient hold lost the state there; it
    kept it at 0.275 V (9.0 mV)."""
    sup = [0.2, 0.225, 0.25, 0.275, 0.3, 1.8]
    snm = [0.0, 0.0, 0.00004, 0.0090, 0.0226, 0.698]
    assert sram.drv(sup, snm) == sram.Drv(0.25, 0.225)                        # SNM > 0 alone
    assert sram.drv(sup, snm, floor=store.snm_floor(sup)) == sram.Drv(0.275, 0.25)
    # just at one step: not resolved, does not hold; just above: holds
    step = 0.275 / store.BUTTERFLY_STEPS
    for s, v in ((step, 0.3), (step * 1.01, 0.275)):
        assert sram.drv(sup, snm[:3] + [s] + snm[4:], floor=store.snm_floor(sup)).v == v


def test_read_cell_applies_the_floor(monkeypatch):
    """The cell bench's reader (store.read_cell, Monte Carlo form: butterfly only) on planted SNMs,
    the measured sky130 tt 27 C figures on the Monte Carlo grid: the sub-step lobe at 0.25 V does
    not hold, so the DRV is 0.26 V."""
    from cotile.kits import get_kit
    kit = get_kit("sky130")
    grid = dict(start=0.20, stop=0.30, step=0.01)
    sup = store.drv_supplies(kit, grid)
    planted = {0.25: 0.00004, 0.26: 0.004, 0.27: 0.007, 0.28: 0.011, 0.29: 0.016, 0.30: 0.0226, kit.vdd_nom: 0.698}

    class Run:
        ok = True

        def table(self, fname):
            i = int(fname.rsplit("_", 1)[1].split(".")[0])
            return {"v-sweep": [sup[i]], "v(outa)": [0.0], "v(outb)": [0.0]}
    monkeypatch.setattr(sram, "hold_snm", lambda x, a, b: planted.get(x[0], 0.0))
    r = store.read_cell({"c_tt_s1:butterfly": Run()}, "c_tt_s1", kit, 27.0, sweep=grid)
    assert (r["drv"], r["drv_fails_at"]) == (0.26, 0.25)


# ----------------------------------------------------------------------------- supply grid
def test_retention_supply_is_decided_in_millivolts():
    assert 0.35 + 0.10 < 0.45                                               # the float trap
    assert sram.retention_supply(0.30, 0.10) == 0.40
    assert sram.retention_supply(0.31, 0.10) == 0.45
    assert sram.retention_supply(0.35, 0.10) == 0.45
    assert sram.retention_supply(0.351, 0.10) == 0.50
    assert sram.drv_margin(0.45, 0.31) == 0.14 and sram.drv_margin(0.40, 0.31) == 0.09


# ----------------------------------------------------------------------------- the transient cross-check
def _hold(lost, ok=True, v=0.45, corner="ss", temp=-15.0, bits=4):
    return dict(corner=corner, temp=temp, v=v, ok=ok,
                supplies={} if lost is None else {f"{v:g}": dict(lost=lost, bits=bits, rounds=[])})


def test_drv_hold_counts_bits_and_refuses_a_missing_read():
    assert store.drv_hold_lost({}) == (None, 0, [])
    assert store.drv_hold_lost({"a": _hold(0), "b": _hold(0, corner="tt", temp=27.0, v=0.3)}) == (0, 8, [])
    assert store.drv_hold_lost({"a": _hold(0), "b": _hold(2, corner="tt", temp=27.0, v=0.25)}) == (
        2, 8, ["tt@27 0.250 V"])
    assert store.drv_hold_lost({"a": _hold(0), "b": _hold(0, ok=False)})[0] is None
    assert store.drv_hold_lost({"a": _hold(0), "b": _hold(None)})[0] is None
    assert store.drv_hold_lost({"a": _hold(0, bits=0)})[0] is None


@pytest.mark.parametrize("lost,ok", [(0, True), (1, False), (None, False)])
def test_drv_hold_row(lost, ok):
    res = _result(_cells({}), _samples([0.3]))
    res["drv_hold"] = {"drvhold_ss_-15C": _hold(lost)} if lost is not None else {}
    res["derived"] = store.derived(res)
    _, text = store.check(res)
    (row,) = [ln for ln in text.splitlines() if ln.startswith("| drv_hold |")]
    assert row.rstrip().endswith("| PASS |" if ok else "| FAIL |"), row


def test_drv_hold_points_follow_the_form():
    cells = _cells({"ss@-15": (0.45, 0.40)})
    assert store.drv_hold_points("ci", cells, "ss@-15") == [("ss", -15.0, 0.45)]
    pts = store.drv_hold_points("short", cells, "ss@-15")
    assert len(pts) == len(CORNERS) and ("ss", -15.0, 0.45) in pts and ("tt", 27.0, 0.25) in pts


# ----------------------------------------------------------------------------- the committed datasheets
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_datasheet_was_made_at_the_frozen_v_ret_and_keeps_the_margin(kit):
    """datasheets/<kit>/store.md: made at spec/store.toml's v_ret, its margin row read back is
    v_ret minus the worst of the DRVs it states and passes, and v_ret is at least the rule's
    retention supply for them (a datasheet made before a v_ret change, or a v_ret below its rule,
    fails)."""
    root = Path(__file__).resolve().parents[1]
    text = (root / "datasheets" / kit / "store.md").read_text()
    spec = store.load_spec()
    v_ret = store.design_choice(kit, spec)["v_ret"]
    margin = next(r for r in spec["row"] if r["id"] == "drv_margin")[kit]["min"]
    assert f"retention supply {v_ret:g} V;" in text
    (row,) = [ln for ln in text.splitlines() if ln.startswith("| drv_margin |")]
    m = re.search(r"\| ([\d.]+) V: worst DRV over corners (?:<= )?([\d.]+) V .*Monte Carlo (?:<= )?([\d.]+) V", row)
    shown, corners, mc = map(float, m.groups())
    worst = max(corners, mc)
    assert sram.mv(shown) == sram.mv(v_ret) - sram.mv(worst)
    assert row.rstrip().endswith("| PASS |")
    assert sram.mv(v_ret) >= sram.mv(sram.retention_supply(worst, margin))
