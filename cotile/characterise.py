"""The schematic benches of the oscillator, per kit, and the figures they measure.

Flow (thesis 3.1-3.2 and chapter 5):
  A. nominal transient with split supplies (current breakdown, T' / t_delay, waveforms);
     two-point calibration runs (codes 64 and 192) at 37 C, nominal VDD, per corner;
     start-up at both supply edges.
  B. per corner, the code N interpolated from A, then f over 20/37/42 C x VDD min/nom/max
     at N; current over -15..55 C; the enable bench; (sky130) the same temperatures with
     the kit's resistor model as shipped (tc_mode=model).
Corners, temperatures, supplies and codes: spec/conditions.toml [oscillator] (the figures
above are its present values), one form per run: ci (make test), short (make check), full.
Results go to build/<kit>/results.json; the spec check and the datasheet read that file.
"""
from __future__ import annotations

import datetime
import json
import math
import time

import numpy as np

from . import conditions, flow, signoff, spec
from .aggregate import derived
from .signoff import flow as signoff_flow
from .analysis import period
from .sim import benches, measure

T_LONG = 130e-6       # long enough for whole output periods (duty, output edges)
T_JITTER = 270e-6     # ~7 output periods after start-up with transient noise (short form)
T_STARTUP = 100e-6    # supply ramp (10 us), first ramp, and enough half periods to see them settle



def t_stop(code: int, settle: int = 1) -> float:
    """Transient length for `settle` + 3 half periods at this code (R scales T', with 20 % margin
    for slow corners), after the enable at 1 us and the first ramp."""
    th = 0.5 / 32768.0 * period.r_total(code) / period.r_total(period.CODE_NOMINAL) * 1.2
    return 2e-6 + (settle + 4.1) * th


def osc_conditions() -> dict:
    """spec/conditions.toml [oscillator]: trim point, codes, PVT grid, start-up points."""
    return conditions.section("oscillator")


def cal_codes() -> tuple:
    """The two calibration codes (spec/conditions.toml [oscillator] cal_codes)."""
    return tuple(osc_conditions()["cal_codes"])


def trim_temp() -> float:
    """The trim point's temperature (the f_trim row's point; spec/conditions.toml)."""
    return osc_conditions()["trim_temp"]


def form_name(full: bool = False, extras: bool = True) -> str:
    """The form of run(): ci (extras=False, tests/test_benches.py), short (make check), full."""
    if full and not extras:
        raise ValueError("the full form includes the datasheet-only runs (extras)")
    return "full" if full else ("short" if extras else "ci")


def corner_set(kit, full: bool = False, form: str | None = None):
    """The corners of a form (spec/conditions.toml [oscillator.forms.*]): typical and the two
    extremes in CI and the short form, every corner of the kits' models in the full form."""
    corners = list(conditions.form("oscillator", form or ("full" if full else "short"))["corners"])
    unknown = [c for c in corners if c not in kit.corners]
    if unknown:
        raise conditions.ConditionsError(f"spec/conditions.toml names corners {unknown} that {kit.name}'s models lack")
    return corners


def _pvt_points(corner: str, kit, form: str):
    """(temperature, [VDD steps of one transient]) at the trimmed code.  The spec rows need
    the box corners of 20-42 C x VDD min..max and the trim point (pvt_box); a corner in the
    form's grid_corners runs the full 3 x 3 grid, which feeds the datasheet-only TC (eq. 1.2)
    and line sensitivity (eq. 1.1) at the typical corner."""
    osc = osc_conditions()
    if corner in conditions.form("oscillator", form)["grid_corners"]:
        vdds = [conditions.volts(kit.name, n) for n in osc["pvt_supplies"]]
        return [(t, vdds) for t in osc["pvt_temps"]]
    return [(p["temp"], [conditions.volts(kit.name, n) for n in p["supplies"]]) for p in osc["pvt_box"]]


def _key(*parts) -> str:
    return "_".join(str(p).replace(".", "p").replace("-", "m") for p in parts)


def cal_halves(form: str) -> int:
    """Half periods each calibration segment measures in a form of [oscillator.forms]: two in a
    form with the datasheet runs (extras), one in the CI form (the half periods repeat within
    +-35 ppm: docs/decisions.md 12)."""
    return 2 if conditions.form("oscillator", form)["extras"] else 1


def _cal_case(ctx, name, corner, seed=None, sub="cal", n_halves=2, draw="device"):
    """Codes 64 then 192 in one transient at 37 C, nominal VDD (segments); seed: a Monte Carlo
    draw (its process drawn per `draw`)."""
    vn = ctx.kit.vdd_nom
    codes = cal_codes()
    segs, tstop = benches.plan_segments([(vn, c) for c in codes], n_halves=n_halves,
                                        settle_start=ctx.kit.tran_settle_start)
    return benches.osc_case(ctx, name, corner, trim_temp(), vn, codes[0], tstop, segments=segs,
                            mc_seed=seed, sub=sub, mc_draw=draw), (segs, tstop)


def _cal_result(run, plan) -> dict:
    """Two-point calibration from a _cal_case run (chapter 5): the period is linear in N,
    interpolate to T_obj; calibrability (eq. 5.3) from the split at the nominal code."""
    segs, tstop = plan
    m = _segments(run, plan)
    m1, m2 = m if len(m) == 2 else (dict(ok=False), dict(ok=False))
    entry = dict(t1=m1.get("period"), t2=m2.get("period"), split1=m1, split2=m2, ok=False)
    if m1.get("ok") and m2.get("ok") and m1.get("t_ramp") and m2.get("t_ramp"):
        codes = [c for _, _, c, _ in segs]
        n = period.two_point_code(codes[0], m1["period"], codes[1], m2["period"], 1.0 / 32768.0)
        entry.update(ok=True, n_exact=n, code=int(min(255, max(0, round(n)))), in_range=period.code_in_range(n))
        tr = float(np.interp(period.CODE_NOMINAL, codes, [m1["t_ramp"], m2["t_ramp"]]))
        td = float(np.interp(period.CODE_NOMINAL, codes, [m1["t_delay"], m2["t_delay"]]))
        entry.update(t_rc=tr, t_delay=td, calib_margin=period.calibrable(tr, td, 32768.0))
    return entry


def _segments(run, plan) -> list[dict]:
    segs, tstop = plan
    if not run.ok:
        return [dict(ok=False, error=f"simulation failed: {run.folder / 'ngspice.log'}", vdd=v, code=c)
                for _, v, c, _ in segs]
    try:
        return measure.segments(run.table(), segs, tstop)
    except Exception as e:   # a missing file is reported, not hidden
        return [dict(ok=False, error=str(e), vdd=v, code=c) for _, v, c, _ in segs]


def _row(m: dict, corner, temp) -> dict:
    f = m.get("f")
    row = dict(corner=corner, temp=temp, vdd=m["vdd"], f=f, err_pct=(f / 32768.0 - 1) * 100 if f else None,
               i_total=m.get("i_total"), t_ramp=m.get("t_ramp"), t_delay=m.get("t_delay"), ok=bool(m.get("ok")))
    if m.get("error"):          # the run failed or left no wave: not a circuit that did not oscillate
        row["error"] = m["error"]
    return row


def _pvt_case(ctx, name, corner, temp, vdds, code, seed=None, sub="pvt", tc_mode=None,
              n_halves=2, draw="device", th=None):
    """VDD stepped through `vdds` inside one transient at the trimmed code; th: the half period
    measured at this code, for a plan sized from it (benches.plan_segments)."""
    segs, tstop = benches.plan_segments([(v, code) for v in vdds], n_halves=n_halves,
                                        settle_start=ctx.kit.tran_settle_start, th=th, kit=ctx.kit,
                                        settle_supply=ctx.kit.tran_settle_supply)
    return benches.osc_case(ctx, name, corner, temp, vdds[0], code, tstop, segments=segs, mc_seed=seed,
                            sub=sub, tc_mode=tc_mode, mc_draw=draw), (segs, tstop)


def trimmed_half_period(cal: dict) -> float | None:
    """The half period at the trimmed code from a two-point calibration (_cal_result): the
    period is linear in N (chapter 5), so the line through the two measured periods read at
    the code; None without a calibration."""
    if not cal.get("ok") or not cal.get("t1") or not cal.get("t2") or cal.get("code") is None:
        return None
    c1, c2 = cal_codes()
    th = 0.5 * (cal["t1"] + (cal["code"] - c1) / (c2 - c1) * (cal["t2"] - cal["t1"]))
    return th if math.isfinite(th) and th > 0 else None     # a garbled calibration: the wide plan


def _missed(run, plan) -> bool:
    """A run that finished but whose plan left a window short of crossings."""
    return bool(getattr(run, "ok", False)) and not all(m.get("ok") for m in _segments(run, plan))


def rerun_missed(runs: dict, plans: dict, wide: dict, kit, label: str) -> list[str]:
    """Runs whose plan came from a known half period (plan_segments' th) and left a window short
    of crossings, run again with the plan sized without it (`wide`: key -> (case, plan)).  Their
    run and plan replace the first ones in `runs` and `plans` (each value of `plans` a tuple
    whose last item is the segment plan).  A run that failed is not run again: the wide plan
    would not mend it.  Returns the keys run again."""
    again = [k for k in wide if _missed(runs[k], plans[k][-1])]
    if not again:
        return []
    flow.say(f"[{kit.name}] {len(again)} runs whose windows missed a crossing, again with the wide plan: "
             + ", ".join(again))
    b = benches.run([wide[k][0] for k in again], kit, f"{label} (wide plan)")
    for k in again:
        case, plan = wide[k]
        runs[k] = b[case[0]]
        plans[k] = plans[k][:-1] + (plan,)
    return again


def calibrate_samples(ctx, seeds, corner: str | None = None, temps=None, vdds=None, label: str = "Monte Carlo",
                      sub: str = "mc", draw: str = "device", n_halves: int = 2) -> dict:
    """The two-point flow on Monte Carlo samples (one kit draw per seed, bench view):
    stage 1, codes 64 and 192 at 37 C (calibrability from the split, eq. 5.3); stage 2, the
    trimmed code at each of `temps` with VDD stepped through `vdds`.  Defaults: the Monte
    Carlo's corner, cal_temps and cal_supplies (spec/conditions.toml [mc]: tt, 20 and 42 C,
    VDD min and max).  draw: how each seed's process is drawn (benches.Ctx.mc_models).  n_halves:
    half periods measured per code and per supply (1 in the CI form, as the benches' CI form).
    Returns seed -> dict(cal=..., rows=[...], err_max_pct=...)."""
    kit = ctx.kit
    mcc = conditions.section("mc")
    corner = corner or mcc["corner"]
    temps = mcc["cal_temps"] if temps is None else temps
    vdds = vdds or tuple(conditions.volts(kit.name, n) for n in mcc["cal_supplies"])
    cases, plans = [], {}
    for s in seeds:
        case, plan = _cal_case(ctx, _key("cal", corner, "s", s), corner, seed=s, sub=sub, n_halves=n_halves, draw=draw)
        cases.append(case)
        plans[s] = plan
    a = benches.run(cases, kit, f"{label}: calibration (codes {', '.join(map(str, cal_codes()))})")
    out = {s: dict(cal=_cal_result(a[_key("cal", corner, "s", s)], plans[s]), rows=[]) for s in seeds}
    cases, plans, wide = [], {}, {}
    for s in seeds:
        if not out[s]["cal"].get("ok"):
            continue
        th = trimmed_half_period(out[s]["cal"])
        for t in temps:
            k = _key("pvt", corner, "s", s, t)
            args = (ctx, k, corner, t, list(vdds), out[s]["cal"]["code"])
            kw = dict(seed=s, sub=sub, n_halves=n_halves, draw=draw)
            case, plan = _pvt_case(*args, th=th, **kw)
            cases.append(case)
            plans[k] = (s, t, plan)
            if th is not None:
                wide[k] = _pvt_case(ctx, k + "_wide", *args[2:], **kw)
    b = benches.run(cases, kit, f"{label}: trimmed code over {', '.join(f'{t:g}' for t in temps)} C x VDD")
    rerun_missed(b, plans, wide, kit, f"{label}: trimmed code")
    for k, (s, t, plan) in plans.items():
        out[s]["rows"] += [_row(m, corner, t) for m in _segments(b[k], plan)]
    for s in seeds:
        # every point ran with a finite error, or no worst error (max() keeps or drops a nan by
        # its place in the list)
        errs = [r["err_pct"] for r in out[s]["rows"]]
        complete = bool(errs) and all(r["ok"] and spec.finite(r["err_pct"]) for r in out[s]["rows"])
        out[s]["err_max_pct"] = max(errs, key=abs) if complete else None
    return out


def startup_points(kit) -> list[tuple]:
    """(label, VDD, temperature, corner) of the start-up benches (spec/conditions.toml
    [[oscillator.startup]]: both supply edges, and the slow cold start)."""
    return [(p["label"], conditions.volts(kit.name, p["supply"]), p["temp"], p["corner"])
            for p in osc_conditions()["startup"]]


STARTUP_RAMP = 10e-6     # supply ramp of the start-up benches (0 -> VDD)


def stage_a_cases(ctx, form: str):
    """Stage A of a form: the nominal transient, the two-point calibration of each corner,
    the start-up benches and the .noise bench.  Returns (cases, calibration plans)."""
    kit = ctx.kit
    osc = osc_conditions()
    typ, t_trim, vn = osc["typical_corner"], osc["trim_temp"], kit.vdd_nom
    cases = [benches.osc_case(ctx, "nominal", typ, t_trim, vn, period.CODE_NOMINAL, T_LONG, split=True,
                              trtol=kit.output_trtol)]
    cal_plans = {}
    for c in corner_set(kit, form=form):
        case, cal_plans[c] = _cal_case(ctx, _key("cal", c), c, n_halves=cal_halves(form))
        cases.append(case)
    for label, v, temp, c in startup_points(kit):
        src = f"PWL(0 0 {STARTUP_RAMP} {v})"
        cases.append(benches.osc_case(ctx, _key("startup", label), c, temp, v, period.CODE_NOMINAL, T_STARTUP,
                                      vdd_src=src, en_src=src, sub="startup"))
    cases.append(benches.noise_case(ctx, typ, t_trim, vn, period.CODE_NOMINAL))
    return cases, cal_plans


def stage_b_cases(ctx, form: str, codes: dict, noise: dict | None, halves: dict | None = None):
    """Stage B of a form at the trimmed codes (`codes`: corner -> code, None where the trim
    failed): transient noise, the PVT points, the current over temperature, the enable bench
    and (extras) the other tc_modes.  `halves`: corner -> the half period at its trimmed code
    (trimmed_half_period), which sizes the PVT and current runs' plans (benches.plan_segments).
    Returns (cases, plans: name -> (kind, corner or mode, temperature, segment plan), wide:
    name -> (case, plan) of the same run sized without it, for rerun_missed)."""
    kit = ctx.kit
    osc = osc_conditions()
    typ, t_trim, vn = osc["typical_corner"], osc["trim_temp"], kit.vdd_nom
    extras = conditions.form("oscillator", form)["extras"]
    nh = 2 if extras else 1
    cases, plans, wide = [], {}, {}

    def planned(kind, k, c, temp, vdds, code, **kw):
        th = (halves or {}).get(c)
        case, plan = _pvt_case(ctx, k, c, temp, vdds, code, th=th, **kw)
        cases.append(case)
        plans[k] = (kind, c, temp, plan)
        if th is not None:
            wide[k] = _pvt_case(ctx, k + "_wide", c, temp, vdds, code, **kw)

    if noise:
        cases.append(_jitter_case(ctx, noise, codes.get(typ)))
    for c in corner_set(kit, form=form):
        code = codes.get(c)
        if code is None:
            continue
        for temp, vdds in _pvt_points(c, kit, form):
            # the current rows read the nominal-VDD segments: whole output periods there (the
            # output's C V is drawn in every second half period)
            planned("pvt", _key("pvt", c, temp), c, temp, vdds, code, n_halves=nh if kit.vdd_nom not in vdds else 2)
        for temp in osc["current_temps"]:
            # whole output periods, and the first half period after the enable dropped (with one
            # half period and none dropped the ff ratio read 1.26x against 1.18x)
            planned("itemp", _key("itemp", c, temp), c, temp, [vn], code, sub="itemp")
    if codes.get(typ) is not None:
        code = codes[typ]
        cases.append(benches.osc_case(ctx, "enable", typ, t_trim, vn, code, 240e-6,
                                      en_src=_enable_pwl(vn), sub="enable", trtol=kit.output_trtol))
        for mode in (kit.tc_modes[1:] if extras else ()):
            for temp in osc["pvt_temps"]:
                k = _key("tcmode", mode, temp)
                case, plan = _pvt_case(ctx, k, typ, temp, [vn], code, sub="tcmode", tc_mode=mode)
                cases.append(case)
                plans[k] = ("tcmode", mode, temp, plan)
    return cases, plans, wide


def run(kit_name: str, full: bool = False, extras: bool = True, form: str | None = None) -> dict:
    """The oscillator benches of one kit in one form of spec/conditions.toml [oscillator.forms]
    (default from the flags: full -> full; extras=False -> ci; else short).  The ci form
    (tests/test_benches.py) leaves out the runs that feed only datasheet figures (TC with the
    model as shipped, the typical corner's line sensitivity and TC grid) and measures one half
    period instead of two where only the frequency is read (calibration, PVT box corners; the
    current rows keep whole output periods: docs/decisions.md 12): every spec row is still
    measured at tt, ss and ff."""
    t0 = time.time()
    form = form or form_name(full, extras)
    full = form == "full"
    comp = flow.compile_kit(kit_name)
    ctx, d = comp["ctx"], comp["design"]
    kit = ctx.kit
    corners = corner_set(kit, form=form)
    typ = osc_conditions()["typical_corner"]
    vn = kit.vdd_nom
    signoff_text = ctx.netlist_signoff.read_text()
    if kit.name in signoff.LAID_OUT:
        # the area row is the drawn block's (cotile/check.py): draw it from this netlist (a few
        # seconds, no DRC); a drawing error stops the run here, before any bench
        signoff_flow.layout(kit.name, ctx.build, netlist_text=signoff_text, blocks=("osc",))
    flow.say(f"[{kit.name}] benches: corners {', '.join(corners)} ({'full' if full else 'short'} form)")

    # ---------------- stage A
    cases, cal_plans = stage_a_cases(ctx, form)
    a = benches.run(cases, kit, "stage A (nominal, two-point calibration, start-up, .noise)")

    res = dict(kit=kit.name, full=full, corners=corners, vdd=dict(min=kit.vdd_min, nom=vn, max=kit.vdd_max),
               design=d.to_dict(), unit=comp["info"], tc_mode=ctx.tc_mode,
               run=made_by(f"python -m cotile sim --kit {kit.name}" + (" --full" if full else ""), form),
               netlist_sha256=signoff_flow.fingerprint(signoff_text))     # the signed-off view simulated
    nom = _osc(a["nominal"], vn)
    res["nominal"] = nom
    res["nominal_wave"] = str(a["nominal"].folder / "wave.txt")
    cal = {c: _cal_result(a[_key("cal", c)], cal_plans[c]) for c in corners}
    res["calibration"] = cal

    res["startup"] = {}
    for label, v, _, _ in startup_points(kit):
        r = a[_key("startup", label)]
        res["startup"][label] = _startup(r, v, STARTUP_RAMP)

    # comparator input noise at the switching point (static bias case)
    noise = None
    try:
        nrun = a[f"noise_{typ}"]
        dens = benches.input_noise_density(nrun)
        nt = kit.noise_step
        noise = dict(density=dens, nt=nt, rms=dens / math.sqrt(2 * nt),
                     vsw=nrun.results.get("vsw"), vref=nrun.results.get("vref"))
    except Exception as e:   # reported as a missing jitter figure, never hidden
        res["jitter"] = dict(ok=False, error=str(e))
    res["noise"] = noise

    # ---------------- stage B
    cases, plans, wide = stage_b_cases(ctx, form, {c: cal[c].get("code") for c in corners}, noise,
                                       {c: trimmed_half_period(cal[c]) for c in corners})
    b = benches.run(cases, kit, "stage B (PVT at the trimmed code, current vs T, enable, jitter)")
    res["replanned"] = rerun_missed(b, plans, wide, kit, "stage B")

    pvt, itemp, tcmode = {}, {}, {}
    for k, (kind, c, temp, plan) in plans.items():
        rows = [_row(m, c, temp) for m in _segments(b[k], plan)]
        {"pvt": pvt, "itemp": itemp, "tcmode": tcmode}[kind].setdefault(c, []).extend(rows)
    res["pvt"], res["itemp"], res["tcmode"] = pvt, itemp, tcmode
    if "jitter" in b:
        res["jitter"] = dict(_jitter(b["jitter"], vn), run=res["run"], noise_seed=osc_conditions()["noise_seed"])
    if "enable" in b:
        res["enable"] = _enable(b["enable"], vn, cal[typ])
        res["enable_wave"] = str(b["enable"].folder / "wave.txt")
    res["derived"] = derived(res, kit)
    res["seconds"] = time.time() - t0
    res["finished"] = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    out = ctx.build / "results.json"
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(res, indent=1, default=_json))
    tmp.replace(out)
    flow.say(f"[{kit.name}] benches done in {res['seconds']:.0f} s -> {out}")
    return res


def _jitter_case(ctx, noise, code=None):
    """Transient noise at the trimmed code (tt; the nominal code if the trim is missing):
    ~8 output periods after start-up (short form)."""
    kit = ctx.kit
    code = period.CODE_NOMINAL if code is None else code
    # at the kit's trtol: its numerical scatter (trtol 3: +-35 ppm of the half period,
    # docs/decisions.md 9) adds in quadrature to a jitter of ~1500 ppm rms, i.e. under 0.1 %;
    # the periods are read from the discharge edges (measure.period_jitter)
    osc = osc_conditions()
    return benches.osc_case(ctx, "jitter", osc["typical_corner"], osc["trim_temp"], kit.vdd_nom, code, T_JITTER,
                            noise=noise, sub="jitter", t_en=1.013e-6, chgtol=kit.noise_chgtol)
    # (en off the noise source's breakpoint grid, every NT: a PWL corner on a breakpoint lost the step)


def _json(o):
    if isinstance(o, (np.floating, np.integer)):
        return o.item()
    if isinstance(o, np.ndarray):
        return o.tolist()
    return str(o)


def _osc(run, vdd) -> dict:
    if not run.ok:
        return dict(ok=False, error=f"simulation failed: {run.folder / 'ngspice.log'}")
    try:
        return measure.oscillation(run.table(), vdd)
    except Exception as e:   # a missing file is reported, not hidden
        return dict(ok=False, error=str(e))


def made_by(command: str, form: str) -> dict:
    """What made a results.json entry: the command, the form and the date (the datasheet names
    the run beside its figures)."""
    return dict(command=command, form=form, date=datetime.date.today().isoformat())


def _jitter(run, vdd) -> dict:
    """Period jitter from the transient-noise run.  A run that stopped early (the noisy steps can
    lose ngspice's step near the end) still counts if it holds at least 6 output periods; where
    it stopped is recorded."""
    try:
        w = run.table()
    except Exception as e:
        return dict(ok=False, error=str(e))
    j = measure.period_jitter(w, vdd)
    j["t_end"] = float(w["time"][-1])
    j["run_complete"] = bool(run.ok)
    if j.get("ok") and j["n_periods"] < 6:
        j["ok"] = False
    return j


def _startup(run, vdd, ramp) -> dict:
    m = _osc(run, vdd)
    out = dict(ok=bool(m.get("ok")), vdd=vdd)
    if m.get("ok"):
        # time from the supply reaching its final value to the first crossing and to the
        # first half period within 1 % of the settled one
        w = run.table()
        rises = measure.crossings(w["time"], w["v(xosc.dis)"], vdd / 2, True)
        rises = rises[rises > ramp]
        halves = np.diff(rises)
        settled = halves[-1]
        k = next((i for i, h in enumerate(halves) if abs(h / settled - 1) < 0.01), None)
        out.update(t_first=float(rises[0] - ramp),
                   t_settled=float(rises[k + 1] - ramp) if k is not None else None, f=m["f"])
        out["ok"] = out["t_settled"] is not None
    return out


def _enable_pwl(vdd: float) -> str:
    """en toggled at awkward moments: mid-pulse, just after an edge, a 0.7 us drop-out,
    a 2 us enable (shorter than a half period) and a re-enable while the core stops."""
    tr = 5e-9
    pts = [(0, 0), (1e-6, 0), (1e-6 + tr, 1),          # on
           (55.3e-6, 1), (55.3e-6 + tr, 0),            # off in the middle of the run
           (61.0e-6, 0), (61.0e-6 + tr, 1),            # back on soon after
           (108.0e-6, 1), (108.0e-6 + tr, 0),          # 0.7 us drop-out
           (108.7e-6, 0), (108.7e-6 + tr, 1),
           (170.0e-6, 1), (170.0e-6 + tr, 0),          # off
           (190.0e-6, 0), (190.0e-6 + tr, 1),          # a 2 us enable pulse
           (192.0e-6, 1), (192.0e-6 + tr, 0)]
    return "PWL(" + " ".join(f"{t:.9g} {v * vdd:.4g}" for t, v in pts) + ")"


def _enable(run, vdd, cal_tt) -> dict:
    if not run.ok:
        return dict(ok=False, error=f"simulation failed: {run.folder / 'ngspice.log'}")
    w = run.table()
    t, out, en = w["time"], w["v(out)"], w["v(en)"]
    pulses = measure.pulses(t, out, vdd)
    t_half = 0.5 / 32768.0
    highs = [p for p in pulses if p[2] == 1]
    lows = [p for p in pulses if p[2] == 0]
    # a runt is any complete high pulse, or low pulse between two highs, shorter than 40 % of T
    runts = [p for p in highs + lows if p[1] < 0.8 * t_half]
    en_fall = measure.crossings(t, en, vdd / 2, False)
    # after en falls, the output finishes at most the high phase it is in: no rising edge later than T/2
    late = []
    orise = measure.crossings(t, out, vdd / 2, True)
    for tf in en_fall:
        nxt_rise_en = measure.crossings(t, en, vdd / 2, True)
        nxt_rise_en = nxt_rise_en[nxt_rise_en > tf]
        limit = nxt_rise_en[0] if len(nxt_rise_en) else t[-1]
        late += [x for x in orise if tf + 1.05 * t_half < x < limit]
    return dict(ok=True, n_high=len(highs), n_low=len(lows), runts=[(float(a), float(b)) for a, b, _ in runts],
                min_high=float(min((p[1] for p in highs), default=float("nan"))),
                min_low=float(min((p[1] for p in lows), default=float("nan"))),
                late_edges=[float(x) for x in late])


def rerun_jitter(kit_name: str) -> dict:
    """Re-run only the transient-noise bench and update results.json (its noise density is
    measured again too: nothing is taken from an earlier run)."""
    comp = flow.compile_kit(kit_name)
    ctx = comp["ctx"]
    kit, vn = ctx.kit, ctx.kit.vdd_nom
    osc = osc_conditions()
    typ = osc["typical_corner"]
    path = ctx.build / "results.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run `make check KIT={kit_name}` first")
    res = json.loads(path.read_text())
    a = benches.run([benches.noise_case(ctx, typ, osc["trim_temp"], vn, period.CODE_NOMINAL)], kit, ".noise")
    nrun = a[f"noise_{typ}"]
    dens = benches.input_noise_density(nrun)
    nt = kit.noise_step
    noise = dict(density=dens, nt=nt, rms=dens / math.sqrt(2 * nt),
                 vsw=nrun.results.get("vsw"), vref=nrun.results.get("vref"))
    b = benches.run([_jitter_case(ctx, noise, res.get("calibration", {}).get(typ, {}).get("code"))], kit, "transient noise")
    res["noise"] = noise
    res["jitter"] = dict(_jitter(b["jitter"], vn), run=made_by(f"python -m cotile jitter --kit {kit.name}", "jitter only"),
                         noise_seed=osc["noise_seed"])
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(res, indent=1, default=_json))
    tmp.replace(path)
    return res["jitter"]
