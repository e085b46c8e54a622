"""Every worst, least or greatest value the oscillator's rows judge, on unequal inputs (issue 32).

For each row that takes a worst case over corners or runs (f_trim, f_pvt, i_total, i_ratio,
calibrable, startup), and for each item it takes it over: that one item is set just past the
row's limit while every other item sits well inside, and the row must FAIL; that item just
inside with the others further inside, and the row must PASS and report that item's figure.
Each case runs with the corners in both orders.  A min taken for a max (or the reverse, or the
first corner for the worst) picks a passing item, or another figure, and fails these tests.

The figures go through the code the flow uses: cotile.aggregate on the per-run rows, then
cotile.check.measured / judge / check on a results.json (no simulation).  The Monte Carlo's
worst sample figures (cotile.mc.summarise) follow.
"""
import copy
import json

import pytest

from cotile import aggregate, check, mc, spec
from cotile.kits import get_kit
from synthetic import CORNERS, I_COLD, I_HOT, osc_results, trim_run

KITS = ("sky130", "sg13g2")
ORDERS = {"tt-ss-ff": CORNERS, "ff-ss-tt": tuple(reversed(CORNERS))}
STEP = 1e-3                 # 0.1 % of the limit: just inside / just past


def _limit(rid, kit):
    return spec.limit("oscillator", rid, kit)


def _verdict(res, rid, tmp_path):
    """(value, PASS?) of row rid, through check.check on the file (the flow's whole check) and
    check.measured + judge (the row alone): the two must agree."""
    kit = res["kit"]
    p = tmp_path / "results.json"
    p.write_text(json.dumps(res))
    _, text = check.check(kit, p)
    val, _ = check.measured(res, get_kit(kit))[rid]
    ok = check.judge(_limit(rid, kit), val)
    assert (rid in check.failed_rows(text)) is (not ok), text
    return val, ok


# each row: the items it runs over, and place(res, item, x) that sets item's figure to x (in the
# row's unit) -- the others keep the synthetic results' figures, which pass with margin
def _place_f_trim(res, c, x):
    trim_run(res, c).update(err_pct=x)


def _pvt_items(res):
    return [(c, i) for c in res["corners"] for i in range(len(res["pvt"][c]))]


def _place_f_pvt(res, item, x):
    c, i = item
    res["pvt"][c][i].update(err_pct=x)


def _place_i_total(res, c, x):
    trim_run(res, c).update(i_total=x * 1e-9)


def _ratio_items(res):
    # the corner, and which run of its window carries the extreme: the cold run drops (max/min
    # through the min), or the hot run rises (through the max)
    return [(c, side) for c in res["corners"] for side in ("cold", "hot")]


def _place_i_ratio(res, item, x):
    """Corner c's ratio to x (x > 1.13: the 90 nA PVT runs stay inside the window's extremes),
    through its cold run (hot at 100 nA) or its hot run (cold at 80 nA)."""
    c, side = item
    cold, hot = res["itemp"][c]
    if side == "cold":
        hot.update(i_total=I_HOT)
        cold.update(i_total=I_HOT / x)
    else:
        cold.update(i_total=I_COLD)
        hot.update(i_total=I_COLD * x)


def _margin_items(res):
    return [(c, k) for c in res["corners"] for k in (0, 1)]


def _place_margin(res, item, x):
    c, k = item
    res["calibration"][c]["calib_margin"][k] = x


def _place_startup(res, k, x):
    res["startup"][k].update(t_settled=x * 1e-6)


ROWS = {  # row: (items, place)
    "f_trim": (lambda r: list(r["corners"]), _place_f_trim),
    "f_pvt": (_pvt_items, _place_f_pvt),
    "i_total": (lambda r: list(r["corners"]), _place_i_total),
    "i_ratio": (_ratio_items, _place_i_ratio),
    "calibrable": (_margin_items, _place_margin),
    "startup": (lambda r: list(r["startup"]), _place_startup),
}


def _sides(lim):
    """(figure just inside, figure just past, figure further inside) for each limit kind."""
    out = []
    for kind, L in lim.items():
        d = abs(L) * STEP if L else STEP
        if kind == "max":
            out.append((kind, L - d, L + d, L * 0.5 if L > 0 else L - 10 * d))
        elif kind == "min":
            out.append((kind, L + d, L - d, L + 100 * d))
        elif kind == "abs_max":
            out += [(kind + "+", L - d, L + d, L * 0.5), (kind + "-", -(L - d), -(L + d), -L * 0.5)]
    return out


def _base(kit, order, rid):
    res = osc_results(kit, corners=order)
    # the startup runs as a dict in both orders too
    if order[0] != CORNERS[0]:
        res["startup"] = dict(reversed(list(res["startup"].items())))
    return res


def _cases():
    for kit in KITS:
        for rid in ROWS:
            for name, order in ORDERS.items():
                yield pytest.param(kit, rid, order, id=f"{kit}-{rid}-{name}")


def worst_case_problems(kit, rid, order, tmp_path) -> list[str]:
    """What is wrong with row rid's worst case on kit, corners in `order` (empty: nothing).
    tests/test_mutations.py runs it on copies of the code with min and max swapped."""
    items, place = ROWS[rid]
    base = _base(kit, order, rid)
    if not _verdict(base, rid, tmp_path)[1]:
        return [f"{rid}: the synthetic results do not pass"]
    out = []
    for kind, inside, past, further in _sides(_limit(rid, kit)):
        for item in items(base):
            for x, want in ((past, False), (inside, True)):
                res = copy.deepcopy(base)
                for other in items(base):      # every other item further inside than this one
                    place(res, other, further)
                place(res, item, x)
                val, ok = _verdict(res, rid, tmp_path)
                if ok is not want:
                    out.append(f"{rid} {kind}: {item} at {x} (others at {further}) {'passed' if ok else 'failed'} as {val}")
                elif val != pytest.approx(x):
                    out.append(f"{rid} {kind}: reported {val}, not the worst item's {x} ({item})")
    return out


@pytest.mark.parametrize("kit, rid, order", list(_cases()))
def test_one_item_just_past_the_limit_fails_the_row_the_rest_passing(kit, rid, order, tmp_path):
    problems = worst_case_problems(kit, rid, order, tmp_path)
    assert not problems, "\n".join(problems[:10])


def test_the_least_margin_and_the_largest_current_over_unequal_corners():
    """The three figures of the issue, on corners that differ, in both orders: the current at
    37 C (largest), the current ratio (largest per-corner max/min), eq. 5.3 (least side)."""
    for order in ORDERS.values():
        res = osc_results("sky130", corners=order)
        for c, i, m in zip(("tt", "ss", "ff"), (95e-9, 120e-9, 101e-9), ([0.5, 0.31], [0.6, 0.45], [0.2, 0.7])):
            trim_run(res, c).update(i_total=i)
            res["calibration"][c]["calib_margin"] = m
        res["itemp"]["ss"][0].update(i_total=55e-9)           # ss: 120 / 55 = 2.18
        res["itemp"]["tt"][1].update(i_total=160e-9)          # tt: 160 / 80 = 2.0
        vn = res["vdd"]["nom"]
        assert aggregate.trim_current(res, vn)[0] == pytest.approx(120.0)
        assert "ss" in aggregate.trim_current(res, vn)[1]
        ratios, und = aggregate.current_ratios(res, vn)
        assert not und and ratios["ss"] == pytest.approx(120 / 55) and ratios["tt"] == pytest.approx(2.0)
        assert aggregate.current_ratio(res, vn)[0] == pytest.approx(120 / 55)
        assert aggregate.calib_margin(res)[0] == pytest.approx(0.2)
        assert "ff" in aggregate.calib_margin(res)[1]


# ------------------------------------------------------------------ Monte Carlo: worst samples
def _sample(i, off_mV=1.0, drift=0.01, gain=(1e4, 1e4, 1e4), step_lsb=0.9, err=0.1, margins=(0.4, 0.3)):
    temps = [str(t) for t in mc.offset_temps()]
    return dict(sample=i, offset_37_V=off_mV * 1e-3, drift_pct=drift, gain=dict(zip(temps, gain)),
                offset=dict(ok=True, gain_ok=True), ladder_seed=i, ladder=dict(min_step_lsb=step_lsb,
                                                                               min_step_ohm=step_lsb * 2e4),
                ladder_ok=True, cal=dict(margins=list(margins), err_max_pct=err, calib_ok=True, err_ok=True,
                                         rows=[]), ok=True)


def _mc(samples):
    lim = dict(static_max_V=0.01, drift_max_pct=0.2, gain_min=600.0)
    return dict(samples=samples, offset_limits=lim, cal_err_limit_pct=1.0, cal_temps=[])


def mc_summary_problems(summarise=mc.summarise) -> list[str]:
    """Unequal samples, in both orders: the summary's min and max are the extreme samples', the
    OTA gain of a sample is its lowest temperature's, and the worst calibration margin is set by
    the largest |error| (a negative one here).  tests/test_mutations.py passes mutant copies."""
    samples = [_sample(0, off_mV=-2.5, gain=(9e3, 7e2, 8e3), step_lsb=0.8, err=0.3, margins=(0.5, 0.35)),
               _sample(1, off_mV=3.0, gain=(1e4, 1e4, 1e4), step_lsb=0.95, err=-0.7, margins=(0.45, 0.12)),
               _sample(2, off_mV=0.5, gain=(2e4, 3e4, 1.5e3), step_lsb=0.6, err=0.2, margins=(0.2, 0.4))]
    want = {("offset_mV", "min"): -2.5, ("offset_mV", "max"): 3.0, ("ota_gain", "min"): 7e2,
            ("ota_gain", "max"): 1e4, ("min_step_lsb", "min"): 0.6, ("min_step_lsb", "max"): 0.95,
            ("margin_upper", "min"): 0.2, ("margin_lower", "min"): 0.12, ("cal_err_pct", "min"): -0.7,
            ("cal_err_pct", "max"): 0.3, ("cal_margin_min_pct", None): 1.0 - 0.7}
    out = []
    for order in (samples, samples[::-1]):
        s = summarise(_mc(copy.deepcopy(order)))
        for (key, side), v in want.items():
            got = s[key] if side is None else s[key][side]
            if got != pytest.approx(v):
                out.append(f"{key} {side or ''}: {got}, not {v}")
    return out


def test_mc_summary_takes_the_worst_sample_of_each_figure():
    problems = mc_summary_problems()
    assert not problems, problems
