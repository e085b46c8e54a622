"""Waveform measurements: edges, period, duty, the period split, average currents."""
from __future__ import annotations

import numpy as np


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times where v crosses level (linear interpolation between samples)."""
    above = v >= level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def average(t: np.ndarray, y: np.ndarray, t_a: float, t_b: float) -> float:
    """Time average of y over [t_a, t_b] (trapezoids on the simulator's own time points)."""
    m = (t >= t_a) & (t <= t_b)
    tt, yy = t[m], y[m]
    if len(tt) < 2:
        return float("nan")
    return float(np.trapezoid(yy, tt) / (tt[-1] - tt[0]))


def pulses(t: np.ndarray, v: np.ndarray, vdd: float) -> list[tuple[float, float, int]]:
    """(start, width, level) of every complete high and low pulse of a logic waveform."""
    r = crossings(t, v, vdd / 2, True)
    f = crossings(t, v, vdd / 2, False)
    edges = sorted([(x, 1) for x in r] + [(x, 0) for x in f])
    out = []
    for (ta, la), (tb, _) in zip(edges, edges[1:]):
        out.append((ta, tb - ta, la))
    return out


def oscillation(w: dict, vdd: float, skip: int = 2) -> dict:
    """Period, duty, period split and currents from an osc_tran wave table."""
    t = w["time"]
    out = w["v(out)"]
    rise = crossings(t, out, vdd / 2, True)
    fall = crossings(t, out, vdd / 2, False)
    res = {"n_edges": int(len(rise))}
    if len(rise) < skip + 2:
        res["ok"] = False
        return res
    r = rise[skip:]
    periods = np.diff(r)
    t_a, t_b = r[0], r[-1]
    period = (t_b - t_a) / (len(r) - 1)
    highs = []
    for ta in r[:-1]:
        nxt = fall[fall > ta]
        if len(nxt):
            highs.append(nxt[0] - ta)
    res.update(ok=True, period=period, f=1.0 / period, duty=float(np.mean(highs)) / period,
               period_spread=float(np.ptp(periods)) if len(periods) > 1 else 0.0,
               t_first_edge=float(rise[0]), window=(t_a, t_b))
    # period split (thesis 3.2.1): start of charge = falling edge of dis; T' to the mean V_REF
    vcap, vref, dis = w["v(xosc.vcap)"], w["v(xosc.vref)"], w["v(xosc.dis)"]
    vref_mean = average(t, vref, t_a, t_b)
    starts = crossings(t, dis, vdd / 2, False)
    starts = starts[(starts >= t_a) & (starts <= t_b)]
    hits = crossings(t, vcap, vref_mean, True)
    tp, td = [], []
    for s0, s1 in zip(starts, starts[1:]):
        h = hits[(hits > s0) & (hits < s1)]
        if len(h):
            tp.append(h[0] - s0)
            td.append(s1 - h[0])
    if tp:
        res.update(t_ramp=float(np.mean(tp)), t_delay=float(np.mean(td)), t_half=float(np.mean(tp) + np.mean(td)))
    res["vref"] = vref_mean
    res["vref_ripple"] = float(np.ptp(vref[(t >= t_a) & (t <= t_b)]))
    # supply currents: mean of -i(V...) over whole periods
    res["currents"] = {}
    for k, v in w.items():
        if k.lower().startswith("i(v") and k.lower() != "i(vss)":
            res["currents"][k[3:-1]] = -average(t, v, t_a, t_b)
    res["i_total"] = sum(res["currents"].values())
    return res
