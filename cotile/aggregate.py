"""The oscillator's figures over several runs: every worst, least and greatest value that a row
of spec/oscillator.toml judges, taken from the per-run rows of a results.json (`pvt`, `itemp`,
`calibration`, `startup`), never from a figure aggregated earlier.

One rule for all of them: a worst case over corners (or runs) is decided only where every corner
(run) of the results ran and gave a finite figure.  A corner that did not oscillate, did not
calibrate or is absent makes the figure None, with the reason; it never drops out of the worst
case.  Each function returns (figure, where): where names the corner or run that set the worst
case, or why there is none.  tests/test_worst_case.py plants one corner just past each limit,
in both orders, through these functions and cotile.check.

No import from the flow here: cotile.check (the spec check) and cotile.characterise (the benches)
both read it.
"""
from __future__ import annotations

from . import conditions, spec


def osc_conditions() -> dict:
    return conditions.section("oscillator")


def run_current(r: dict):
    """A run's total current (A), or None where the run did not oscillate or read no finite,
    positive current (the rows judge the current of an oscillating circuit)."""
    i = r.get("i_total")
    return i if r.get("ok") and spec.finite(i) and i > 0 else None


def run_error(r: dict):
    """A run's period error (%), or None where it did not oscillate or read no finite error."""
    e = r.get("err_pct")
    return e if r.get("ok") and spec.finite(e) else None


def finite_min(v):
    """The smaller of a list of finite figures, None if the list is missing, empty or garbled."""
    if not v or not all(spec.finite(x) for x in v):
        return None
    return min(v)


def _corner_runs(res: dict, key: str, c: str, where=lambda r: True) -> list:
    return [r for r in res.get(key, {}).get(c, []) if where(r)]


def trim_error(res: dict, vn: float) -> tuple:
    """Row f_trim: the largest |error| at the trim point (trim temperature, nominal VDD) over
    every corner, signed."""
    t = osc_conditions()["trim_temp"]
    worst, silent = None, []
    for c in res["corners"]:
        runs = _corner_runs(res, "pvt", c, lambda r: r["temp"] == t and r["vdd"] == vn)
        errs = [run_error(r) for r in runs]
        if not errs or None in errs:
            silent.append(c)
            continue
        e = max(errs, key=abs)
        if worst is None or abs(e) > abs(worst[0]):
            worst = (e, c)
    if silent or worst is None:
        return None, f"not trimmed at {t:g} C: {', '.join(silent) or 'no corner'}"
    return worst[0], f"worst corner {worst[1]}"


def pvt_missing(res: dict, kit) -> list[str]:
    """What the PVT rows lack, one line per point: every point of every corner's PVT box
    (spec/conditions.toml [[oscillator.pvt_box]]) must have run, oscillated and read a finite
    error (a corner that did not trim ran no PVT point: its absence is no pass of the others).
    Empty: complete."""
    need = [(p["temp"], n, conditions.volts(kit.name, n)) for p in osc_conditions()["pvt_box"] for n in p["supplies"]]

    def reaches(r, t, n, v):
        # a supply edge is reached at it or beyond it (the supply row's sense); nominal exactly
        dv = r["vdd"] - v
        return r["temp"] == t and (dv <= 1e-6 if n == "min" else dv >= -1e-6 if n == "max" else abs(dv) < 1e-6)
    out = []
    for c in res["corners"]:
        rows = _corner_runs(res, "pvt", c)
        gone = [(t, v) for t, n, v in need if not any(reaches(r, t, n, v) for r in rows)]
        bad = sorted({(r["temp"], r["vdd"]) for r in rows if run_error(r) is None})
        out += [f"{c} {t:g} C {v:g} V not run" for t, v in gone]
        out += [f"{c} {t:g} C {v:g} V did not oscillate or read no error" for t, v in bad]
    return out


def pvt_error(res: dict, kit) -> tuple:
    """Row f_pvt: the largest |error| over every PVT run of every corner, signed; every point of
    every corner's PVT box must have oscillated with a finite error (pvt_missing)."""
    lack = pvt_missing(res, kit)
    if lack:
        return None, "PVT runs incomplete: " + "; ".join(lack[:4]) + (" ..." if len(lack) > 4 else "")
    worst = None
    for c in res["corners"]:
        for r in _corner_runs(res, "pvt", c):
            e = run_error(r)
            if worst is None or abs(e) > abs(worst[0]):
                worst = (e, r)
    e, r = worst
    return e, f"{r['corner']} {r['temp']:g} C {r['vdd']:g} V"


def trim_current(res: dict, vn: float) -> tuple:
    """Row i_total: the largest total current (nA) at the trim point over every corner."""
    t = osc_conditions()["trim_temp"]
    worst, silent = None, []
    for c in res["corners"]:
        cur = [run_current(r) for r in _corner_runs(res, "pvt", c, lambda r: r["temp"] == t and r["vdd"] == vn)]
        if not cur or None in cur:
            silent.append(c)
            continue
        i = max(cur)
        if worst is None or i > worst[0]:
            worst = (i, c)
    if silent or worst is None:
        return None, f"no current at {t:g} C: {', '.join(silent) or 'no corner'}"
    return worst[0] * 1e9, f"worst corner {worst[1]}, {t:g} C, nominal VDD"


def current_ratios(res: dict, vn: float) -> tuple[dict, dict]:
    """Per corner, max/min of the total current at nominal VDD over the i_ratio row's window:
    the current temperatures (-15, 55 C) and the trim point, plus any other nominal-VDD run of
    that corner.  A corner is decided only where every one of its runs oscillated with a finite
    current and every temperature of the window ran; otherwise it goes to `undecided` with the
    reason (a window that lost its extremes is not the brief's -15..55 C)."""
    osc = osc_conditions()
    need = set(osc["current_temps"]) | {osc["trim_temp"]}
    ratios, undecided = {}, {}
    for c in res["corners"]:
        runs = _corner_runs(res, "itemp", c) + _corner_runs(res, "pvt", c, lambda r: r["vdd"] == vn)
        cur, silent = {}, []
        for r in runs:
            i = run_current(r)
            if i is None:
                silent.append(r["temp"])
            else:
                cur.setdefault(r["temp"], []).append(i)
        missing = sorted(need - set(cur) - set(silent))
        why = [f"{t:g} C did not oscillate" for t in sorted(set(silent))] + [f"{t:g} C not run" for t in missing]
        if why:
            undecided[c] = ", ".join(why)
            continue
        every = [i for v in cur.values() for i in v]
        ratios[c] = max(every) / min(every)
    return ratios, undecided


def current_ratio(res: dict, vn: float) -> tuple:
    """Row i_ratio: the largest per-corner max/min over -15..55 C; None if a corner is undecided."""
    ratios, undecided = current_ratios(res, vn)
    where = "; ".join([", ".join(f"{c} {v:.2f}" for c, v in ratios.items())] +
                      [f"{c} not decided ({why})" for c, why in undecided.items()]).strip("; ")
    if undecided or not ratios:
        return None, where or "no corner ran"
    return max(ratios.values()), where


def calib_margin(res: dict) -> tuple:
    """Row calibrable: eq. 5.3's smaller side (fraction of T_obj/2), least over every corner."""
    worst, silent = None, []
    for c in res["corners"]:
        m = finite_min(res.get("calibration", {}).get(c, {}).get("calib_margin"))
        if m is None:
            silent.append(c)
        elif worst is None or m < worst[0]:
            worst = (m, c)
    if silent or worst is None:
        return None, f"not calibrated: {', '.join(silent) or 'no corner'}"
    return worst[0], f"smaller side over corners (least: {worst[1]})"


def startup_time(res: dict) -> tuple:
    """Row startup: the longest settling time (us) over the start-up runs; every run must settle."""
    su = res.get("startup") or {}
    silent = [k for k, v in su.items() if not (v.get("ok") and spec.finite(v.get("t_settled")))]
    if silent or not su:
        return None, "no oscillation in: " + (", ".join(silent) or "no start-up run")
    k, v = max(su.items(), key=lambda kv: kv[1]["t_settled"])
    return v["t_settled"] * 1e6, f"worst: {k}"


def derived(res: dict, kit) -> dict:
    """Figures computed from several runs (stored in results.json for the datasheet; the spec
    check takes its figures from the functions above, on the per-run rows): worst error, current
    ratio, TC (eq. 1.2), line sensitivity (eq. 1.1)."""
    out = {}
    osc = osc_conditions()
    vn = kit.vdd_nom
    out["pvt_missing"] = pvt_missing(res, kit)
    out["pvt_complete"] = not out["pvt_missing"]
    out["err_max_pct"] = pvt_error(res, kit)[0]
    nom_rows = {(r["temp"], r["vdd"]): r for r in res["pvt"].get(osc["typical_corner"], [])}
    t_lo, t_ref, t_hi = min(osc["pvt_temps"]), osc["trim_temp"], max(osc["pvt_temps"])
    try:
        f_lo, f_ref, f_hi = (nom_rows[(t, vn)]["f"] for t in (t_lo, t_ref, t_hi))
        out["tc_ppm"] = 1e6 / f_ref * (f_hi - f_lo) / (t_hi - t_lo)                    # eq. 1.2
        fmin, fmax = nom_rows[(t_ref, kit.vdd_min)]["f"], nom_rows[(t_ref, kit.vdd_max)]["f"]
        out["line_pct_per_v"] = 100 / f_ref * (fmax - fmin) / (kit.vdd_max - kit.vdd_min)  # eq. 1.1
    except (KeyError, TypeError):
        pass
    for mode, rows in res.get("tcmode", {}).items():
        fr = {r["temp"]: r["f"] for r in rows}
        if all(fr.get(t) for t in osc["pvt_temps"]):
            out[f"tc_ppm_{mode}"] = 1e6 / fr[t_ref] * (fr[t_hi] - fr[t_lo]) / (t_hi - t_lo)
    out["i_ratio"], out["i_ratio_undecided"] = current_ratios(res, vn)
    out["i_ratio_max"] = current_ratio(res, vn)[0]
    out["i_total_max_nA"] = trim_current(res, vn)[0]
    every = [run_current(r) for c in res["corners"] for r in _corner_runs(res, "pvt", c)]
    out["i_total_all_max_nA"] = max(every) * 1e9 if every and None not in every else float("nan")
    out["calib_margin_min"] = calib_margin(res)[0]
    return out
