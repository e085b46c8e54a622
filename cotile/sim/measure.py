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


def oscillation(w: dict, vdd: float, settle: int = 1, t_from: float = 2e-6, t_to: float | None = None) -> dict:
    """Half periods, period split and currents from an osc_tran wave table.

    The comparator rate is read from the rising edges of dis (one per crossing); the output
    period is exactly two half periods (toggle flip-flop).  The first `settle` half periods
    after enable are left out (start-up: the next one is within 0.05 % of the settled value).
    The currents average over the whole half periods measured: over one, the output's 50 fF,
    charged from the supply once per output period, lands in every second half (up to ~3 nA
    off), so the current rows read whole output periods (characterise)
    t_from / t_to: the window of one segment of a segmented run (crossings after t_from,
    the enable edge or the end of a supply/code change, and before t_to)."""
    t = w["time"]
    dis = w["v(xosc.dis)"]
    rises = crossings(t, dis, vdd / 2, True)
    rises = rises[rises > t_from]                # the enable edge itself is not a crossing
    if t_to is not None:
        rises = rises[rises < t_to]
    res = {"n_crossings": int(len(rises))}
    if len(rises) < settle + 2:                  # at least one whole half period
        res["ok"] = False
        return res
    r = rises[settle:]
    halves = np.diff(r)
    t_a, t_b = r[0], r[-1]
    t_half = float(np.mean(halves))
    res.update(ok=True, t_half=t_half, period=2 * t_half, f=0.5 / t_half,
               half_spread=float(np.ptp(halves)), t_first=float(rises[0]), window=(float(t_a), float(t_b)))
    # period split (thesis 3.2.1): start of charge = falling edge of dis; T' to the mean V_REF
    vcap = w["v(xosc.vcap)"] if "v(xosc.vcap)" in w else w["v(vcap)"]
    vref = w["v(xosc.vref)"]
    vref_mean = average(t, vref, t_a, t_b)
    starts = crossings(t, dis, vdd / 2, False)
    # the start of charge after each measured crossing, the last one's included (the discharge
    # pulse is a few % of a half period), so one measured half period gives one split
    starts = starts[(starts >= t_a) & (starts <= t_b + 0.25 * t_half)]
    hits = crossings(t, vcap, vref_mean, True)
    tp, td = [], []
    for s0, s1 in zip(starts, starts[1:]):
        h = hits[(hits > s0) & (hits < s1)]
        if len(h):
            tp.append(h[0] - s0)
            td.append(s1 - h[0])
    if tp:
        res.update(t_ramp=float(np.mean(tp)), t_delay=float(np.mean(td)))
    res["vref"] = vref_mean
    res["vref_ripple"] = float(np.ptp(vref[(t >= t_a) & (t <= t_b)]))
    # supply currents: mean of -i(V...) over whole half periods
    res["currents"] = {}
    for k, v in w.items():
        if k.lower().startswith("i(v") and k.lower() != "i(vss)":
            res["currents"][k[3:-1].lower()] = -average(t, v, t_a, t_b)
    res["i_total"] = sum(res["currents"].values())
    # output: duty over whole output periods when the run is long enough
    out = w["v(out)"]
    orise = crossings(t, out, vdd / 2, True)
    ofall = crossings(t, out, vdd / 2, False)
    orise = orise[(orise >= t_a - 1e-9) & (orise <= t_b + 1e-9)]
    if len(orise) >= 2:
        highs = [ofall[ofall > x][0] - x for x in orise[:-1] if np.any(ofall > x)]
        per = np.diff(orise)
        res["duty"] = float(np.mean(highs) / np.mean(per))
        res["f_out"] = float(1.0 / np.mean(per))
    # output edge rate into the 50 fF load (10-90 %)
    e = edge_time(t, out, vdd)
    if e is not None:
        res["t_edge"] = e
    return res


def segments(w: dict, segs, t_stop: float) -> list[dict]:
    """oscillation() per segment of a segmented run: segs = [(t_start, vdd, code, settle), ...]
    (benches.plan_segments); a later segment's window opens when its supply/code ramp has
    ended (1 us), and its first `settle` half periods are dropped."""
    out = []
    for k, (t0, vdd, code, settle) in enumerate(segs):
        t_from = 2e-6 if k == 0 else t0 + 1e-6
        t_to = segs[k + 1][0] if k + 1 < len(segs) else t_stop
        m = oscillation(w, vdd, settle=settle, t_from=t_from, t_to=t_to)
        m.update(vdd=vdd, code=code)
        out.append(m)
    return out


def edge_time(t, v, vdd):
    """Slowest 10-90 % rise or fall time of a logic waveform (s).  Each 10 % crossing is paired
    with the next 90 % crossing of the same sense.  Where the wave turned back across the 10 %
    level in between, the pair spans a runt and the next edge: it counts only under 1 us (as
    before).  A whole edge counts whatever its length: the old 1 us cut dropped a slow edge,
    and the row then read the fast ones only."""
    worst = None
    for rising in (True, False):
        lo, hi = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
        a, b, back = crossings(t, v, lo, rising), crossings(t, v, hi, rising), crossings(t, v, lo, not rising)
        for x in a:
            y = b[b >= x]
            if len(y):
                dt = y[0] - x
                turned = back[(back > x) & (back < y[0])]
                if dt < 1e-6 or not len(turned):
                    worst = dt if worst is None else max(worst, dt)
    return worst


def period_jitter(w: dict, vdd: float, settle_periods: int = 1) -> dict:
    """rms period jitter of the output clock (thesis eq. 1.4: p_k = T_k - T0).

    The output period is two comparator half periods (the toggle flip-flop divides the
    discharge edges by two), so the periods are read from every second rising edge of dis:
    the same instants, and the flip-flop adds no noise in the simulation (the only noise
    source is at the comparator input).  This keeps the figure independent of how finely the
    simulator resolves the flip-flop (docs/decisions.md 12).  The output's own rising edges
    give a cross-check (out_* keys): the same mean period when the flip-flop divides right."""
    t = w["time"]
    r = crossings(t, w["v(xosc.dis)"], vdd / 2, True)
    r = r[2 * settle_periods + 1:]            # the first crossing and the settling periods dropped
    edges = r[::2]
    if len(edges) < 4:
        return dict(ok=False, n_periods=max(0, len(edges) - 1))
    per = np.diff(edges)
    res = dict(ok=True, n_periods=int(len(per)), mean=float(np.mean(per)), rms=float(np.std(per, ddof=1)),
               rms_pct=float(100 * np.std(per, ddof=1) / np.mean(per)), pp=float(np.ptp(per)),
               allan=allan_from_periods(per))
    o = crossings(t, w["v(out)"], vdd / 2, True)[settle_periods:]
    if len(o) >= 2:
        res.update(out_n_periods=int(len(o) - 1), out_mean=float(np.mean(np.diff(o))))
    return res


# The jitter row judges the upper end of this two-sided interval (cotile/check.py): a pass
# then says the rms is below the limit at this confidence, not only that one draw of the
# noise came out below it.
JITTER_CONFIDENCE = 0.95


def rms_interval(s: float, n: int, conf: float = JITTER_CONFIDENCE) -> tuple[float, float]:
    """Two-sided confidence interval of an rms (standard deviation) s read from n samples with
    n - 1 in the denominator (np.std(ddof=1)).  For n independent Gaussian samples of rms sigma,
        (n - 1) s^2 / sigma^2  ~  chi2(n - 1),
    so with probability conf
        s sqrt((n - 1) / chi2_{(1+conf)/2; n-1})  <=  sigma  <=  s sqrt((n - 1) / chi2_{(1-conf)/2; n-1}),
    chi2_{q; k} the q quantile of chi-square with k degrees of freedom.  n = 7 periods, 95 %:
    [0.644 s, 2.20 s]; the relative spread of s itself is about 1/sqrt(2 (n - 1)) = 29 % (one
    sigma).  The oscillator's periods are independent samples: the ramp restarts from the reset
    level every half period, so a crossing error does not carry into the next period.  The
    interval is the sampling error of the noise draw only: the noise model (a white-equivalent
    density, sampled every NT) is not in it."""
    from scipy.stats import chi2
    if n < 2 or not (0.0 < conf < 1.0) or not np.isfinite(s) or s < 0:
        raise ValueError(f"rms interval needs n >= 2 samples, 0 < conf < 1 and a finite s >= 0: n={n}, conf={conf}, s={s}")
    k = n - 1
    return (float(s * np.sqrt(k / chi2.ppf((1 + conf) / 2, k))), float(s * np.sqrt(k / chi2.ppf((1 - conf) / 2, k))))


def jitter_interval(j: dict, conf: float = JITTER_CONFIDENCE) -> tuple[float, float]:
    """(low, high) of the rms period jitter in % of T (a period_jitter result: rms_pct over
    n_periods periods), rms_interval at `conf`."""
    return rms_interval(float(j["rms_pct"]), int(j["n_periods"]), conf)


def allan_from_periods(per: np.ndarray) -> list[dict]:
    """Allan deviation from N-period jitter (thesis eq. 1.12):
    sigma(N T) = 1/(N T) sqrt(E[(p_k(N) - p_{k+N}(N))^2] / 2), p_k(N) the sum of N periods
    from period k.  Every N with at least one pair of adjacent N-period windows."""
    per = np.asarray(per, dtype=float)
    t0 = float(np.mean(per))
    out = []
    for n in range(1, len(per) // 2 + 1):
        sums = np.array([per[k:k + n].sum() for k in range(len(per) - n + 1)])
        diffs = sums[:-n] - sums[n:]
        if len(diffs) == 0:
            break
        out.append(dict(n=n, tau=n * t0, sigma=float(np.sqrt(np.mean(diffs ** 2) / 2) / (n * t0)), pairs=len(diffs)))
    return out
