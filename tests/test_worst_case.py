"""Every worst, least or greatest value the oscillator's rows judge, on unequal inputs (issue 32).

For each row that takes a worst case over corners or runs (f_trim, f_pvt, i_total, i_ratio,
calibrable, startup), and for each item it takes it over: that one item is set just past the
row's limit while every other item sits well inside, and the row must FAIL; that item just
inside with the others further inside, and the row must PASS and report that item's figure.
Each case runs with the corners in both orders.  A min taken for a max (or the reverse, or the
first corner for the worst) picks a passing item, or another figure, and fails these tests.

The figures go through the code the flow uses: cotile.aggregate on the per-run rows, then
cotile.check.measured / judge / check on a results.json (no simulation).  The Monte Carlo's
worst sample figures (cotile.mc.summarise) follow, then the store's: the worst DRV and the least
hold SNM over the corner points and over the Monte Carlo samples, the worst periphery and the
worst cell leakage at 55 C, through cotile.store.derived and cotile.store.check on the per-point
rows of a store result (tests/synthetic.store_results), the limits from spec/store.toml.
"""
import copy
import json

import pytest

from cotile import aggregate, check, mc, spec, store
from cotile.kits import get_kit
from synthetic import CELL_KEY, CORNERS, I_COLD, I_HOT, LEAK, osc_results, store_results, trim_run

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


# ------------------------------------------------------------------ the store: worst point, sample, leakage
# Each term of a store row's worst case: the row, what it runs over, and how one item's figure is
# set.  An item is placed by the row's figure x (in the row's unit): a DRV by the margin it leaves,
# v_ret - DRV; a periphery or a cell leakage by the whole store's leakage it makes with the other
# term's base (all base points are equal, tests/synthetic.py LEAK).
N_CELLS = 256
STORE_STEP = {"drv_margin": 1e-3}     # the margin is decided in integer mV (sram.drv_margin); else STEP


def _store_limit(rid, kit):
    """The row's limit in plain kinds, from spec/store.toml through store.limit_of."""
    return store.limit_of(spec.limit("store", rid, kit), store.load_spec()["oscillator"]["i_osc"],
                          get_kit(kit).vdd_nom)


def _place_drv_corner(res, k, x):
    drv = round(res["v_ret"] - x, 6)
    res["cells"][k].update(drv=drv, drv_fails_at=round(drv - 0.05, 6))


def _place_drv_sample(res, i, x):
    drv = round(res["v_ret"] - x, 6)
    res["mc"]["samples"][i].update(drv=drv, drv_fails_at=round(drv - 0.01, 6))


def _place_periphery(mode):
    def place(res, cn, x):
        row = res["leak"][cn]["temps"]["55"][mode]
        row["vdd"] = x - N_CELLS * LEAK[mode]["cell"] - row["p"]
    return place


def _place_cell(mode):
    def place(res, k, x):
        res["cells"][k][CELL_KEY[mode]] = (x - LEAK[mode]["vdd"] - LEAK[mode]["p"]) / N_CELLS
    return place


def _seed(res, i):
    return f"seed {res['mc']['samples'][i]['seed']}"


def _cells55(res):
    return [k for k in res["cells"] if k.endswith("@55")]


def _samples(res):
    return list(range(len(res["mc"]["samples"])))


# (row, term): (items, place, the figure's name in derived, is the item named as where it came from)
STORE_TERMS = {
    ("drv_margin", "corners"): (lambda r: list(r["cells"]), _place_drv_corner, "drv_margin",
                                lambda r, d, k: d["drv_corners_at"] == k),
    ("drv_margin", "mc"): (_samples, _place_drv_sample, "drv_margin", lambda r, d, i: d["drv_mc_at"] == _seed(r, i)),
    ("snm_hold", "corners"): (lambda r: list(r["cells"]), lambda r, k, x: r["cells"][k].update(snm_nom=x),
                              "snm_hold_min", lambda r, d, k: d["snm_hold_at"] == k),
    ("snm_hold", "mc"): (_samples, lambda r, i, x: r["mc"]["samples"][i].update(snm_nom=x), "snm_hold_min",
                         lambda r, d, i: d["snm_hold_at"] == _seed(r, i) == d["snm_mc_at"]
                         and d["snm_mc_min"] == d["snm_hold_min"]),
    **{(f"leak_{m}", "periphery"): (lambda r: list(r["leak"]), _place_periphery(m), f"leak_{m}",
                                    lambda r, d, cn, m=m: f"nA ({cn}) +" in d[f"leak_{m}_at"]) for m in CELL_KEY},
    **{(f"leak_{m}", "cell"): (_cells55, _place_cell(m), f"leak_{m}",
                               lambda r, d, k, m=m: f"pA ({k}), 55 C" in d[f"leak_{m}_at"]) for m in CELL_KEY},
}


def _store_sides(rid, lim):
    """(kind, figure just inside, just past, the others' figures further inside, by index: unequal)."""
    ((kind, L),) = lim.items()
    d = STORE_STEP.get(rid, abs(L) * STEP)
    if kind == "max":
        return kind, L - d, L + d, lambda j: L * (0.5 - 0.01 * j)
    assert kind == "min", (rid, lim)
    return kind, L + d, L - d, lambda j: L * (1.5 + 0.01 * j)


STORE_SPEC = store.load_spec()


def _store_verdict(res, rid, st):
    """(derived, PASS?) of row rid: st.derived on the per-point rows, then st.check's table."""
    res["derived"] = st.derived(res)
    _, text = st.check(res, STORE_SPEC)
    assert rid in store.row_ids(text), text
    return res["derived"], rid not in store.failed_rows(text)


def store_worst_case_problems(kit, rid, term, reverse, st=store) -> list[str]:
    """What is wrong with the store row rid's worst case over `term` on kit (empty: nothing), the
    points in list order or reversed.  tests/test_mutations.py passes mutant copies of
    cotile/store.py as st."""
    items, place, fig, named = STORE_TERMS[(rid, term)]
    base = store_results(kit, reverse=reverse, st=st)
    if not _store_verdict(copy.deepcopy(base), rid, st)[1]:
        return [f"{rid}: the synthetic store result does not pass"]
    kind, inside, past, further = _store_sides(rid, _store_limit(rid, kit))
    out = []
    for item in items(base):
        for x, want in ((past, False), (inside, True)):
            res = copy.deepcopy(base)
            for j, other in enumerate(o for o in items(base) if o != item):
                place(res, other, further(j))
            place(res, item, x)
            d, ok = _store_verdict(res, rid, st)
            val = d.get(fig)
            if ok is not want:
                out.append(f"{rid} {term} {kind}: {item} at {x} (others further inside) "
                           f"{'passed' if ok else 'failed'} as {val}")
            elif val is None or val != pytest.approx(x):
                out.append(f"{rid} {term}: reported {val}, not the worst item's {x} ({item})")
            elif not named(res, d, item):
                out.append(f"{rid} {term}: the figure is not said to come from {item}")
    return out


def _store_cases():
    for kit in KITS:
        for rid, term in STORE_TERMS:
            for reverse in (False, True):
                yield pytest.param(kit, rid, term, reverse, id=f"{kit}-{rid}-{term}-{'reversed' if reverse else 'order'}")


@pytest.mark.parametrize("kit, rid, term, reverse", list(_store_cases()))
def test_one_store_point_just_past_the_limit_fails_the_row_the_rest_passing(kit, rid, term, reverse):
    problems = store_worst_case_problems(kit, rid, term, reverse)
    assert not problems, "\n".join(problems[:10])


def store_unequal_problems(st=store) -> list[str]:
    """Every store figure on points that all differ, in both orders: the worst DRV is the greatest
    (corners and samples), the hold SNM the least, the leakage the leakiest periphery plus 256 x
    the leakiest cell at 55 C (a leakier cell at 27 C does not count: the rows are at 55 C)."""
    out = []
    for reverse in (False, True):
        res = store_results("sky130", reverse=reverse, st=st)
        keys = sorted(res["cells"])
        for j, k in enumerate(keys):
            res["cells"][k].update(drv=round(0.20 + 0.01 * j, 4), snm_nom=0.50 + 0.003 * ((j * 7) % 15),
                                   leak_nom=(40 + (j * 4) % 15) * 1e-12, leak_ret=(3 + (j * 11) % 15 / 10) * 1e-12)
        res["cells"]["tt@27"].update(leak_nom=90e-12, leak_ret=9e-12)
        for i, s in enumerate(res["mc"]["samples"]):
            s.update(drv=round(0.25 + 0.01 * ((i * 3) % 8), 4), snm_nom=0.48 + 0.004 * ((i * 5) % 8))
        for cn, p in zip(sorted(res["leak"]), (3e-9, 6e-9, 4e-9)):
            row = res["leak"][cn]["temps"]["55"]
            row["awake"].update(vdd=p, p=1e-9)
            row["ret"].update(vdd=p / 4, p=0.0)
        d = st.derived(res)
        cells55 = {k: r for k, r in res["cells"].items() if k.endswith("@55")}
        wc = max(res["cells"], key=lambda k: res["cells"][k]["drv"])
        ws = max(res["mc"]["samples"], key=lambda s: s["drv"])
        snm = sorted([(r["snm_nom"], k) for k, r in res["cells"].items()]
                     + [(s["snm_nom"], f"seed {s['seed']}") for s in res["mc"]["samples"]])[0]
        want = dict(drv_corners=res["cells"][wc]["drv"], drv_corners_at=wc, drv_mc=ws["drv"],
                    drv_mc_at=f"seed {ws['seed']}", drv_worst=max(res["cells"][wc]["drv"], ws["drv"]),
                    snm_hold_min=snm[0], snm_hold_at=snm[1],
                    snm_mc_min=min(s["snm_nom"] for s in res["mc"]["samples"]),
                    leak_awake=7e-9 + N_CELLS * max(r["leak_nom"] for r in cells55.values()),
                    leak_ret=1.5e-9 + N_CELLS * max(r["leak_ret"] for r in cells55.values()))
        for key, v in want.items():
            if d.get(key) != (pytest.approx(v) if isinstance(v, float) else v):
                out.append(f"{'reversed' if reverse else 'order'}: {key} {d.get(key)}, not {v}")
    return out


def test_the_store_figures_over_unequal_points_in_both_orders():
    problems = store_unequal_problems()
    assert not problems, problems


def test_the_sizing_sweeps_worst_figures_over_unequal_points_in_both_orders():
    """The cell sizing sweep (`python -m cotile.store --size`): per candidate the greatest DRV and
    leakage and the least hold SNM over its corner points, the greatest retention leakage at the
    supply nearest the rule's retention supply; unequal points in both orders."""
    pts = {f"{c}@{t:g}": dict(drv=0.30 + 0.05 * j, leak_nom=(10 + (7 * j) % 5) * 1e-12, snm_nom=0.5 - 0.01 * ((3 * j) % 5),
                               leak_ret={"0.4": (2 + j) * 1e-12, "0.45": (9 - j) * 1e-12, "0.5": 1e-12})
           for j, (c, t) in enumerate((("tt", 27.0), ("ss", -15.0), ("ff", 55.0), ("snfp", 27.0), ("fnsp", 55.0)))}
    for order in (pts, dict(reversed(list(pts.items())))):
        w = store.candidate_worst(order)
        assert w == dict(worst_drv=pytest.approx(0.5), worst_leak=pytest.approx(14e-12), min_snm_nom=pytest.approx(0.46))
        assert store.candidate_leak_ret(order, 0.44) == pytest.approx(9e-12)      # nearest key 0.45
        assert store.candidate_leak_ret(order, 0.41) == pytest.approx(6e-12)      # nearest key 0.4
