"""The schematic benches of the oscillator, per kit, and the figures they measure.

Flow (thesis 3.1-3.2 and chapter 5):
  A. nominal transient with split supplies (current breakdown, T' / t_delay, waveforms);
     two-point calibration runs (codes 64 and 192) at 37 C, nominal VDD, per corner;
     start-up at both supply edges.
  B. per corner, the code N interpolated from A, then f over 20/37/42 C x VDD min/nom/max
     at N; current over -15..55 C; the enable bench; (sky130) the same temperatures with
     the kit's resistor model as shipped (tc_mode=model).
Results go to build/<kit>/results.json; the spec check and the datasheet read that file.
"""
from __future__ import annotations

import json
import math
import time

import numpy as np

from . import flow
from .analysis import period
from .sim import benches, measure

CAL_CODES = (64, 192)
T_TRIM = 37.0
TEMPS_PVT = (20.0, 37.0, 42.0)
TEMPS_CURRENT = (-15.0, 55.0)
T_LONG = 130e-6       # long enough for whole output periods (duty, output edges)
T_JITTER = 330e-6     # ~9 output periods with transient noise (short form; issue 3 runs longer)



def t_stop(code: int, settle: int = 1) -> float:
    """Transient length for `settle` + 3 half periods at this code (R scales T', with 20 % margin
    for slow corners), after the enable at 1 us and the first ramp."""
    th = 0.5 / 32768.0 * period.r_total(code) / period.r_total(period.CODE_NOMINAL) * 1.2
    return 2e-6 + (settle + 4.1) * th


def corner_set(kit, full: bool):
    """Typical and the two extremes in CI; every corner of the kit with full=True."""
    return list(kit.corners) if full else ["tt", "ss", "ff"]


def _pvt_points(corner: str, kit, full: bool):
    vdds = (kit.vdd_min, kit.vdd_nom, kit.vdd_max)
    if corner == "tt" or full:
        return [(t, v) for t in TEMPS_PVT for v in vdds]
    # the box corners of 20-42 C x VDD min..max, and the trim point
    return [(t, v) for t in (20.0, 42.0) for v in (kit.vdd_min, kit.vdd_max)] + [(T_TRIM, kit.vdd_nom)]


def _key(*parts) -> str:
    return "_".join(str(p).replace(".", "p").replace("-", "m") for p in parts)


def run(kit_name: str, full: bool = False) -> dict:
    t0 = time.time()
    comp = flow.compile_kit(kit_name)
    ctx, d = comp["ctx"], comp["design"]
    kit = ctx.kit
    corners = corner_set(kit, full)
    vn = kit.vdd_nom
    flow.say(f"[{kit.name}] benches: corners {', '.join(corners)} ({'full' if full else 'short'} form)")

    # ---------------- stage A
    cases = [benches.osc_case(ctx, "nominal", "tt", T_TRIM, vn, period.CODE_NOMINAL, T_LONG, split=True)]
    for c in corners:
        for code in CAL_CODES:
            cases.append(benches.osc_case(ctx, _key("cal", c, code), c, T_TRIM, vn, code, t_stop(code)))
    ramp = 10e-6
    for label, v, temp, c in (("min", kit.vdd_min, T_TRIM, "tt"), ("max", kit.vdd_max, T_TRIM, "tt"),
                              ("min_cold", kit.vdd_min, -15.0, "ss")):
        src = f"PWL(0 0 {ramp} {v})"
        cases.append(benches.osc_case(ctx, _key("startup", label), c, temp, v, period.CODE_NOMINAL, 110e-6,
                                      vdd_src=src, en_src=src, sub="startup"))
    cases.append(benches.noise_case(ctx, "tt", T_TRIM, vn, period.CODE_NOMINAL))
    a = benches.run(cases, kit, "stage A (nominal, two-point calibration, start-up, .noise)")

    res = dict(kit=kit.name, full=full, corners=corners, vdd=dict(min=kit.vdd_min, nom=vn, max=kit.vdd_max),
               design=d.to_dict(), unit=comp["info"], tc_mode=ctx.tc_mode)
    nom = _osc(a["nominal"], vn)
    res["nominal"] = nom
    res["nominal_wave"] = str(a["nominal"].folder / "wave.txt")

    # two-point calibration (chapter 5): period is linear in N, interpolate to T_obj
    t_obj = 1.0 / 32768.0
    cal = {}
    for c in corners:
        m1, m2 = (_osc(a[_key("cal", c, code)], vn) for code in CAL_CODES)
        entry = dict(t1=m1.get("period"), t2=m2.get("period"), split1=m1, split2=m2)
        if m1.get("ok") and m2.get("ok"):
            n = period.two_point_code(CAL_CODES[0], m1["period"], CAL_CODES[1], m2["period"], t_obj)
            entry["n_exact"] = n
            entry["code"] = int(min(255, max(0, round(n))))
            entry["in_range"] = 0 <= n <= 255
            # calibrability (eq. 5.3) from the measured split at the nominal code, interpolated
            tr = np.interp(period.CODE_NOMINAL, CAL_CODES, [m1["t_ramp"], m2["t_ramp"]])
            td = np.interp(period.CODE_NOMINAL, CAL_CODES, [m1["t_delay"], m2["t_delay"]])
            entry["calib_margin"] = period.calibrable(tr, td, 32768.0)
        cal[c] = entry
    res["calibration"] = cal

    res["startup"] = {}
    for label, v in (("min", kit.vdd_min), ("max", kit.vdd_max), ("min_cold", kit.vdd_min)):
        r = a[_key("startup", label)]
        res["startup"][label] = _startup(r, v, ramp)

    # comparator input noise at the switching point (static bias case)
    noise = None
    try:
        nrun = a["noise_tt"]
        dens = benches.input_noise_density(nrun)
        nt = kit.trnoise_step
        noise = dict(density=dens, nt=nt, rms=dens / math.sqrt(2 * nt),
                     vsw=nrun.results.get("vsw"), vref=nrun.results.get("vref"))
    except Exception as e:   # reported as a missing jitter figure, never hidden
        res["jitter"] = dict(ok=False, error=str(e))
    res["noise"] = noise

    # ---------------- stage B
    cases, meta = [], {}
    if noise:
        cases.append(benches.osc_case(ctx, "jitter", "tt", T_TRIM, vn, period.CODE_NOMINAL, T_JITTER,
                                      noise=noise, sub="jitter", t_en=1.013e-6, chgtol=kit.trnoise_chgtol))
        # (en off the trnoise breakpoint grid: a PWL corner on a breakpoint lost the step)
    for c in corners:
        code = cal[c].get("code")
        if code is None:
            continue
        for temp, v in _pvt_points(c, kit, full):
            k = _key("pvt", c, temp, v)
            cases.append(benches.osc_case(ctx, k, c, temp, v, code, t_stop(code)))
            meta[k] = ("pvt", c, temp, v)
        for temp in TEMPS_CURRENT:
            k = _key("itemp", c, temp)
            cases.append(benches.osc_case(ctx, k, c, temp, vn, code, t_stop(code)))
            meta[k] = ("itemp", c, temp, vn)
    if "code" in cal.get("tt", {}):
        code = cal["tt"]["code"]
        cases.append(benches.osc_case(ctx, "enable", "tt", T_TRIM, vn, code, 240e-6,
                                      en_src=_enable_pwl(vn), sub="enable"))
        for mode in kit.tc_modes[1:]:
            for temp in TEMPS_PVT:
                k = _key("tcmode", mode, temp)
                cases.append(benches.osc_case(ctx, k, "tt", temp, vn, code, t_stop(code), tc_mode=mode))
                meta[k] = ("tcmode", mode, temp, vn)
    b = benches.run(cases, kit, "stage B (PVT at the trimmed code, current vs T, enable)")

    pvt, itemp, tcmode = {}, {}, {}
    for k, (kind, c, temp, v) in meta.items():
        m = _osc(b[k], v)
        f = m.get("f")
        row = dict(corner=c, temp=temp, vdd=v, f=f, err_pct=(f / 32768.0 - 1) * 100 if f else None,
                   i_total=m.get("i_total"), t_ramp=m.get("t_ramp"), t_delay=m.get("t_delay"), ok=m.get("ok", False))
        if kind == "pvt":
            pvt.setdefault(c, []).append(row)
        elif kind == "itemp":
            itemp.setdefault(c, []).append(row)
        else:
            tcmode.setdefault(c, []).append(row)      # c holds the tc_mode here
    res["pvt"], res["itemp"], res["tcmode"] = pvt, itemp, tcmode
    if "jitter" in b:
        res["jitter"] = _jitter(b["jitter"], vn)
    if "enable" in b:
        res["enable"] = _enable(b["enable"], vn, cal["tt"])
        res["enable_wave"] = str(b["enable"].folder / "wave.txt")
    res["derived"] = derived(res, kit)
    res["seconds"] = time.time() - t0
    out = ctx.build / "results.json"
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(res, indent=1, default=_json))
    tmp.replace(out)
    flow.say(f"[{kit.name}] benches done in {res['seconds']:.0f} s -> {out}")
    return res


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


def derived(res: dict, kit) -> dict:
    """Figures computed from several runs: worst error, current ratio, TC, line sensitivity."""
    out = {}
    errs = [r["err_pct"] for rows in res["pvt"].values() for r in rows if r["err_pct"] is not None]
    out["err_max_pct"] = max(errs, key=abs) if errs else None
    out["pvt_complete"] = all(r["ok"] for rows in res["pvt"].values() for r in rows) and bool(errs)
    nom_rows = {(r["temp"], r["vdd"]): r for r in res["pvt"].get("tt", [])}
    vn = kit.vdd_nom
    try:
        f20, f37, f42 = (nom_rows[(t, vn)]["f"] for t in TEMPS_PVT)
        out["tc_ppm"] = 1e6 / f37 * (f42 - f20) / (42 - 20)                          # eq. 1.2
        fmin, fmax = nom_rows[(37.0, kit.vdd_min)]["f"], nom_rows[(37.0, kit.vdd_max)]["f"]
        out["line_pct_per_v"] = 100 / f37 * (fmax - fmin) / (kit.vdd_max - kit.vdd_min)  # eq. 1.1
    except (KeyError, TypeError):
        pass
    for mode, rows in res.get("tcmode", {}).items():
        fr = {r["temp"]: r["f"] for r in rows}
        if all(fr.get(t) for t in TEMPS_PVT):
            out[f"tc_ppm_{mode}"] = 1e6 / fr[37.0] * (fr[42.0] - fr[20.0]) / 22
    # current over -15..55 C at nominal VDD, per corner
    ratios = {}
    for c, rows in res["itemp"].items():
        cur = [r["i_total"] for r in rows if r["i_total"]]
        cur += [r["i_total"] for r in res["pvt"].get(c, []) if r["vdd"] == vn and r["i_total"]]
        if len(cur) >= 3:
            ratios[c] = max(cur) / min(cur)
    out["i_ratio"] = ratios
    out["i_ratio_max"] = max(ratios.values()) if ratios else None
    i37 = [r["i_total"] for rows in res["pvt"].values() for r in rows
           if r["temp"] == T_TRIM and r["vdd"] == vn and r["i_total"]]
    out["i_total_max_nA"] = max(i37) * 1e9 if i37 else None
    out["i_total_all_max_nA"] = max((r["i_total"] for rows in res["pvt"].values() for r in rows if r["i_total"]),
                                    default=float("nan")) * 1e9
    margins = [min(v["calib_margin"]) for v in res["calibration"].values() if "calib_margin" in v]
    out["calib_margin_min"] = min(margins) if margins else None
    return out


def rerun_jitter(kit_name: str) -> dict:
    """Re-run only the transient-noise bench and update results.json (its noise density is
    measured again too: nothing is taken from an earlier run)."""
    comp = flow.compile_kit(kit_name)
    ctx = comp["ctx"]
    kit, vn = ctx.kit, ctx.kit.vdd_nom
    path = ctx.build / "results.json"
    res = json.loads(path.read_text())
    a = benches.run([benches.noise_case(ctx, "tt", T_TRIM, vn, period.CODE_NOMINAL)], kit, ".noise")
    nrun = a["noise_tt"]
    dens = benches.input_noise_density(nrun)
    nt = kit.trnoise_step
    noise = dict(density=dens, nt=nt, rms=dens / math.sqrt(2 * nt),
                 vsw=nrun.results.get("vsw"), vref=nrun.results.get("vref"))
    b = benches.run([benches.osc_case(ctx, "jitter", "tt", T_TRIM, vn, period.CODE_NOMINAL, T_JITTER,
                                      noise=noise, sub="jitter", t_en=1.013e-6, chgtol=kit.trnoise_chgtol)],
                     kit, "transient noise")
    res["noise"] = noise
    res["jitter"] = _jitter(b["jitter"], vn)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(res, indent=1, default=_json))
    tmp.replace(path)
    return res["jitter"]
