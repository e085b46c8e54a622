"""Monte Carlo of the oscillator (issue 3): process + mismatch, the kit's own statistics
(cotile/kits/<kit>.py, model_lines(mc=True)), one draw per ngspice run, fixed seeds.  How the
process is drawn (spec/conditions.toml [mc] draws, docs/decisions.md 18): 'die', once per sample
from the kit's process statistics with the mismatch per device (sky130); 'device', the kit's
sections as ngspice evaluates them (process parameters drawn anew per device instance; sg13g2,
and sky130's stress form `make mc DRAW=device`, its own page).

Per sample (seed k = seed0 + i; seeds, sample counts, corner and temperatures of each form:
spec/conditions.toml [mc], the figures below are its present values):
  DC benches (benches/mc_offset.cir.j2, mc_ladder.cir.j2), decks of several samples:
    (a) comparator input offset: the front end (PTAT bias, I_REF into R_REF, the OTA) with the
        V_CAP input on a bench feedback source that holds the OTA output at VDD/2; offset =
        V_in - V_REF, at 20, 37 and 42 C; and the OTA's DC gain there, from a second operating
        point with the set point raised by GAIN_STEP (an OTA stuck at a rail or with low gain
        fails it: spec/mc.toml row ota_gain);
    (b) ladder monotonicity: R_total(N) for N = 0..255 on the signed-off view (every 80 kOhm
        unit its own instance, its own draw): every step R(N+1) - R(N) must be > 0.
  Transient (characterise.calibrate_samples, bench view, one seed per sample):
    (c) calibrability, thesis eq. 5.3, 1.5 T_RC + t_delay >= T_obj/2 >= t_delay + 0.5 T_RC,
        both margins; the two-point calibrated error at 20 and 42 C x VDD min/max (+-1 %), each
        sample's margin; beside it the hand rule's predicted spread (analysis/mirror.py).

Limits (spec/mc.toml, each with its reason; the calibrated error and calibrability hold rows f_pvt
and calibrable of spec/oscillator.toml).  The offset limits (`offset_limits`):
  A static offset V_os moves V_REF's crossing: T' = C (V_REF + V_os) / I_CAP, a period change
  of (V_os / V_REF) T'/T_half.  The two-point trim absorbs it but spends trim range: of the
  +-50 % range (R(0) and R(255) against R(128)) the comparator gets trim_share (10 %), the rest
  is left to the R and C process spread and t_delay.  Static limit: |V_os| <= trim_share V_REF.
  What the trim cannot absorb is the offset's change with temperature, relative to V_REF
  (V_REF is PTAT x R): d = (V_os/V_REF)(42 C) - (V_os/V_REF)(20 C) moves the trimmed period by
  d T'/T_half.  Budget: the +-1 % window (f_pvt) minus the design's systematic drift over 20-42 C
  (hand tc_f x 22 C) minus supply_share_pct (0.25 %) kept for the supply:  |d| T'/T_half <= that.

Results: build/<kit>/mc/<draw>/results.json (or build/<kit>/mc_long/<draw>/), datasheets/<kit>/mc.md
(mc_long.md, mc_<draw>.md for another draw) and PNG histograms with the limit lines.  `python -m cotile.mc --kit sky130 [--long]` exits 1 if any
sample fails a check, 2 on a bad input or a failed run.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import conditions, flow, unmet
from .characterise import _json
from .analysis import mirror, ota, period
from . import spec
from .kits import KitError, get_kit, unknown_kit
from .sim import benches, ngspice

ROOT = Path(__file__).resolve().parents[1]
CODES = tuple(range(256))
LADDER_SUBSTEPS = 4            # DC sweep points per code step unless the kit says (mc_ladder.cir.j2)
LADDER_OPTIONS = "reltol=1e-7 abstol=1e-16 vntol=1e-10"   # unless the kit says: R to ~1 ohm in 5 MOhm
V_REF_BENCH = 0.15             # V, the ladder's operating level (hand V_REF 151 mV)
GAIN_STEP = 0.1               # V: the offset bench's second operating point raises the OTA output's set
                               # point by this much; the DC gain is read from how far the output follows
                               # (mc_offset.cir.j2).  The input moves by GAIN_STEP / (1 + A): 0.17 mV at
                               # the limit A = 600, ~10 uV at A ~ 1e4 (the op's offset agrees with a
                               # bisection to ~1 uV).  The bench echoes both outputs with 6 significant
                               # digits, 10 uV at or above 1 V: gains near 1e4 read to +-40 %, at the
                               # limit to a few % (docs/decisions.md 18, review)
GAIN_SUBSTEPS = 5              # the bench reaches the second point by a DC sweep of the set point in
                               # GAIN_STEP / GAIN_SUBSTEPS steps, each started from the one before (one
                               # operating point from scratch per temperature instead of two); in one step
                               # the second point landed 2 uV off the op's, in five 0.08 uV (mc_offset.cir.j2)
# the limits' constants, spec/mc.toml (each row has its reason)
SYSTEMATIC_SIGMAS = spec.row("mc", "offset_systematic")["sigmas_kept"]   # the typical circuit keeps this many
                               # sigma of random offset inside the static limit
TRIM_SHARE_OFFSET = ota.TRIM_SHARE_OFFSET   # share of the trim range given to the static offset (the sizing uses it too)
SUPPLY_SHARE_PCT = mirror.SUPPLY_SHARE_PCT   # % of the +-1 % window kept for the supply (the sizing uses it too)
LADDER_NONINCREASING_MAX = spec.value("mc", "ladder_monotonic", "max")  # steps R(N+1) <= R(N) allowed (0)
GAIN_OFFSET_SHARE = spec.row("mc", "ota_gain")["offset_share"]   # the input that swings the OTA output over
                               # half the supply, (VDD/2)/A, may take this share of the static offset limit


def cal_err_limit(kit_name: str) -> float:
    """The calibrated error's limit (%): row f_pvt of spec/oscillator.toml (brief: +-1 % over 20-42 C
    after the two-point trim), held on every sample; the window the sizing budgets (mirror.py)."""
    return mirror.window_pct(kit_name)


# ------------------------------------------------------------------------ conditions
def mc_conditions() -> dict:
    """spec/conditions.toml [mc]: corner, seeds, deck sizes, temperatures."""
    return conditions.section("mc")


def form_args(kit_name: str, form: str) -> dict:
    """run_mc's sample counts for a form of spec/conditions.toml [mc.forms] (ci: make test,
    short: make mc, long: make mc-long); a count the form leaves out is every sample."""
    f = conditions.form("mc", form)
    n = f["samples"]
    args = dict(n=n, n_ladder=conditions.per_kit(f.get("ladder", n), kit_name),
                n_tran=conditions.per_kit(f.get("transients", n), kit_name), with_typical=f["typical"],
                n_halves=f.get("halves", 2))
    if "cal_temps" in f:
        args["cal_temps"] = tuple(f["cal_temps"])
    return args


def form_draws(kit_name: str, form: str) -> list[str]:
    """How the process is drawn in a form (spec/conditions.toml [mc] draws, or the form's own):
    'die' or 'device' (docs/decisions.md 18)."""
    f = conditions.form("mc", form)
    draws = list(conditions.per_kit(f.get("draws", mc_conditions()["draws"]), kit_name))
    kit = get_kit(kit_name)
    for d in draws:
        kit.check_draw(d)
    return draws


def page_stem(kit_name: str, form: str, draws: list[str]) -> str:
    """The datasheet page of a run: mc.md / mc_long.md for the form's own draws, mc_<draw>.md for
    another (make mc DRAW=device: the stress form)."""
    stem = "mc_long" if form == "long" else "mc"
    return stem if list(draws) == form_draws(kit_name, form) else f"{stem}_{'_'.join(draws)}"


def offset_temps() -> list[float]:
    return list(mc_conditions()["offset_temps"])


# ------------------------------------------------------------------------ pure functions
def ladder_steps(r) -> np.ndarray:
    """Steps R(N+1) - R(N), N = 0..len(r)-2."""
    r = np.asarray(r, dtype=float)
    if r.ndim != 1 or len(r) < 2:
        raise ValueError("ladder_steps needs R(N) over at least two codes")
    return np.diff(r)


def monotonicity(r) -> dict:
    """Monotonicity of R_total(N) (brief: R(N+1) > R(N) for every step) and the smallest step,
    in ohm and in LSB, where 1 LSB is the measured average step (R(255) - R(0)) / 255."""
    r = np.asarray(r, dtype=float)
    if len(r) != 256:
        raise ValueError(f"monotonicity needs R at all 256 codes, got {len(r)}")
    s = ladder_steps(r)
    lsb = (r[-1] - r[0]) / (len(r) - 1)
    # a step that cannot be read (a code whose DC point did not converge: NaN, or +-inf) is not
    # shown to rise: it counts as a bad step, and min_step_* are NaN unless every step is read
    unread = ~np.isfinite(s)
    n_bad = int(np.sum(s[~unread] <= 0)) + int(np.sum(unread))
    if unread.any() or not np.isfinite(lsb):
        k = int(np.argmax(unread)) if unread.any() else 0
        return dict(ok=False, min_step_ohm=float("nan"), min_step_lsb=float("nan"), at_code=k,
                    lsb_ohm=float(lsb), n_bad=n_bad, n_unread=int(np.sum(unread)))
    k = int(np.argmin(s))
    return dict(ok=n_bad <= LADDER_NONINCREASING_MAX, min_step_ohm=float(s[k]), min_step_lsb=float(s[k] / lsb),
                at_code=k, lsb_ohm=float(lsb), n_bad=n_bad, n_unread=0)


def offset_limits(pred: dict, kit_name: str) -> dict:
    """The offset limits from the hand predictions (design.predictions) and the constants of
    spec/mc.toml (rows offset_static, offset_systematic, offset_drift): see module docstring."""
    v_ref = pred["v_ref_mV"] * 1e-3
    t_half = 0.5 / 32768.0
    ramp_share = pred["t_ramp_us"] * 1e-6 / t_half
    systematic_pct = abs(pred["tc_f_ppm"]) * 22.0 * 1e-4
    drift_budget_pct = cal_err_limit(kit_name) - systematic_pct - SUPPLY_SHARE_PCT
    if drift_budget_pct <= 0:
        raise ValueError(f"no error budget left for the offset drift (systematic {systematic_pct:.2f} %)")
    static = TRIM_SHARE_OFFSET * v_ref
    # the typical (mismatch-free) circuit: its systematic offset must leave SYSTEMATIC_SIGMAS of
    # the random offset the sizing aims at (static / ota.OFFSET_SIGMAS) inside the static limit
    systematic = static * (1 - SYSTEMATIC_SIGMAS / ota.OFFSET_SIGMAS)
    # the OTA's DC gain at its switching point: the input that moves its output over half the
    # supply stays within GAIN_OFFSET_SHARE of the static limit (spec/mc.toml row ota_gain)
    vdd = get_kit(kit_name).vdd_nom
    gain_min = (vdd / 2) / (GAIN_OFFSET_SHARE * static)
    return dict(static_max_V=static, v_ref_V=v_ref, ramp_share=ramp_share, systematic_max_V=systematic,
                drift_max_pct=drift_budget_pct, systematic_pct=systematic_pct, gain_min=gain_min,
                reason=(f"static: {TRIM_SHARE_OFFSET:.0%} of V_REF = {TRIM_SHARE_OFFSET * v_ref * 1e3:.1f} mV "
                        f"(share of the +-50 % trim range); systematic (typical circuit): static - "
                        f"{SYSTEMATIC_SIGMAS:g} x static/{ota.OFFSET_SIGMAS:g} = {systematic * 1e3:.1f} mV; drift: (V_os/V_REF)(42 C) - (V_os/V_REF)(20 C) "
                        f"x T'/T_half <= {drift_budget_pct:.2f} % ({cal_err_limit(kit_name):g} % - systematic {systematic_pct:.2f} % "
                        f"- supply {SUPPLY_SHARE_PCT} %); OTA gain at the switching point >= (VDD/2) / "
                        f"({GAIN_OFFSET_SHARE:g} x static) = {gain_min:.0f}"))


def offset_figures(vref: dict, vsw: dict, ramp_share: float) -> dict:
    """Offset at each temperature and its drift over 20-42 C (the coldest to the hottest
    temperature given) as a period error (%); the static offset at the trim point (37 C)."""
    off = {t: vsw[t] - vref[t] for t in vref}
    rel = {t: off[t] / vref[t] for t in vref}
    drift_pct = (rel[max(vref)] - rel[min(vref)]) * ramp_share * 100.0
    t_ref = conditions.section("oscillator")["trim_temp"]
    return dict(offset_V={str(t): v for t, v in off.items()}, offset_37_V=off[t_ref], drift_pct=drift_pct)


def systematic_offset_check(fig: dict, lim: dict) -> bool:
    """The mismatch-free circuit's offset at every temperature within lim['systematic_max_V']."""
    return bool(fig["offset_V"]) and all(spec.meets(v, abs_max=lim["systematic_max_V"]) for v in fig["offset_V"].values())


def ota_gain(miss: float, miss_step: float, step: float = GAIN_STEP) -> float:
    """The OTA's DC gain from the offset bench's two operating points (mc_offset.cir.j2).  `miss`
    is V_out - V_mid at the set point, `miss_step` the same with V_mid raised by `step`: the
    output follows by dV_out = step + miss_step - miss, within step / (1 + A) of the step, so
        A = dV_out / (step - dV_out) = (step + miss_step - miss) / (miss - miss_step).
    The difference miss - miss_step (~ step / A, tens of uV) is read from the misses themselves
    (mV, six digits: nV), not from the output levels, whose six printed digits resolve only
    10 uV at 1 V.  An output that does not follow (stuck at a rail) gives 0; one that moves the
    wrong way or by more than the step (no negative feedback) gives 0, never infinity."""
    follow, lag = step + miss_step - miss, miss - miss_step
    if lag <= 0.0 or follow <= 0.0:
        return 0.0
    return follow / lag


def gain_check(fig: dict, lim: dict) -> bool:
    """The OTA's gain at every temperature >= lim['gain_min'] (spec/mc.toml row ota_gain): an
    OTA stuck at a rail or with low gain makes the offset reading void (the bench's feedback
    then settles off the switching point)."""
    g = fig.get("gain")
    return bool(g) and all(spec.meets(x, lo=lim["gain_min"]) for x in g.values())


def offset_check(fig: dict, lim: dict) -> dict:
    static_ok = spec.meets(fig["offset_37_V"], abs_max=lim["static_max_V"]) and bool(fig["offset_V"]) and all(
        spec.meets(v, abs_max=lim["static_max_V"]) for v in fig["offset_V"].values())
    drift_ok = spec.meets(fig["drift_pct"], abs_max=lim["drift_max_pct"])
    gain_ok = gain_check(fig, lim) if "gain" in fig else True
    return dict(ok=bool(static_ok and drift_ok and gain_ok), static_ok=bool(static_ok), drift_ok=bool(drift_ok),
                gain_ok=bool(gain_ok))


def statistics(values, lo: float | None = None, hi: float | None = None) -> dict:
    """Mean, sigma (n-1), min, max, yield against [lo, hi] and each limit's distance from the
    mean in sigma (positive: the mean is inside)."""
    v = np.asarray([x for x in values if x is not None and math.isfinite(x)], dtype=float)
    if len(v) < 2:
        raise ValueError(f"statistics need at least two finite values, got {len(v)}")
    mu, sd = float(v.mean()), float(v.std(ddof=1))
    inside = np.ones(len(v), bool)
    out = dict(n=int(len(v)), mean=mu, sigma=sd, min=float(v.min()), max=float(v.max()))
    if lo is not None:
        inside &= v >= lo
        out["lo"] = lo
        out["lo_sigma"] = (mu - lo) / sd if sd > 0 else math.inf
    if hi is not None:
        inside &= v <= hi
        out["hi"] = hi
        out["hi_sigma"] = (hi - mu) / sd if sd > 0 else math.inf
    out["yield"] = float(inside.mean())
    return out


def describe(values, lo: float | None = None, hi: float | None = None) -> dict:
    """statistics() for two or more values; one value is reported as itself (no sigma); none: None."""
    v = [x for x in values if x is not None and math.isfinite(x)]
    if not v:
        return None
    if len(v) == 1:
        ok = (lo is None or v[0] >= lo) and (hi is None or v[0] <= hi)
        return {"n": 1, "mean": v[0], "sigma": float("nan"), "min": v[0], "max": v[0], "yield": float(ok)}
    return statistics(v, lo, hi)


def calibrability_check(margins, kit_name: str) -> bool:
    """Both margins of eq. 5.3 (fractions of T_obj/2) must be >= the calibrable row's min (0) of
    spec/oscillator.toml."""
    if margins is None or len(margins) != 2:
        return False
    floor = spec.value("oscillator", "calibrable", "min", kit_name)
    return all(spec.meets(m, lo=floor) for m in margins)


# ------------------------------------------------------------------------ the DC benches
# Samples come in decks of `chunk` instances (spec/conditions.toml [mc]): deck c (seed seed0 + c)
# holds samples c*chunk .. c*chunk + chunk - 1, each instance its own mismatch draw.  One library
# load serves `chunk` samples, and the chunk size is fixed so that sample i is the same in mc and
# mc-long; the ladder decks (the slow ones) hold `ladder_chunk`, so smaller decks run side by side.


def _models(ctx, seed: int | None, draw: str):
    """Model lines and the deck header's words for one deck: the typical models (seed None) or
    one Monte Carlo draw (benches.Ctx.mc_models; 'die': the deck's instances share one die)."""
    corner = mc_conditions()["corner"]
    if seed is None:
        return ctx.models(corner), "no draw: typical"
    what = "process drawn once for the deck (one die), mismatch per instance" if draw == "die" else \
        "process and mismatch drawn per device instance"
    return ctx.mc_models(corner, seed, draw), f"seed {seed}, {what}"


def ladder_case(ctx, seed: int | None, n_inst: int, sub: str = "mc", temp: float | None = None,
                draw: str = "device"):
    kit = ctx.kit
    temp = mc_conditions()["ladder_temp"] if temp is None else temp
    models, words = _models(ctx, seed, draw)
    deck = benches.render("mc_ladder", kit=kit, draw=words, temp=temp, n_inst=n_inst, v_ref=V_REF_BENCH, sub=getattr(kit, 'mc_ladder_substeps', LADDER_SUBSTEPS),
                          tolerances=getattr(kit, 'mc_ladder_options', LADDER_OPTIONS),
                          vdd=kit.vdd_nom, models=models, netlist=ctx.netlist_signoff)
    name = f"ladder_{seed:04d}" if seed is not None else "ladder_typ"
    return name, ctx.build / "sim" / sub / name, deck


def offset_case(ctx, seed: int | None, n_inst: int, sub: str = "mc", draw: str = "device"):
    kit = ctx.kit
    models, words = _models(ctx, seed, draw)
    code = period.CODE_NOMINAL
    deck = benches.render("mc_offset", kit=kit, draw=words, temps=offset_temps(), n_inst=n_inst,
                          vdd=kit.vdd_nom, code=code, bits=[(code >> b) & 1 for b in range(8)], models=models,
                          gain_step=GAIN_STEP, gain_substeps=GAIN_SUBSTEPS, netlist=ctx.netlist,
                          netlist_front=ctx.netlist.parent / "front.sp")
    name = f"offset_{seed:04d}" if seed is not None else "offset_typ"
    return name, ctx.build / "sim" / sub / name, deck


def parse_ladder(run, n_inst: int) -> list[np.ndarray]:
    if not run.ok:
        raise ngspice.SimError(f"{run.name}: mc_ladder failed, see {run.folder / 'ngspice.log'}")
    w = run.table("ladder.txt")
    n = w["v(ncode)"] if "v(ncode)" in w else w[next(iter(w))]
    at = np.isclose(n, np.round(n), atol=1e-6)
    w = {k: v[at] for k, v in w.items()}
    out = []
    for k in range(n_inst):
        r = w.get(f"r{k}")
        if r is None or len(r) != 256:
            raise ngspice.SimError(f"{run.name}: R(N) of instance {k} incomplete, see {run.folder / 'ngspice.log'}")
        out.append(r)
    return out


def parse_offset(run, n_inst: int, lim: dict) -> list[dict]:
    if not run.ok:
        raise ngspice.SimError(f"{run.name}: mc_offset failed, see {run.folder / 'ngspice.log'}")
    out = []
    temps = offset_temps()
    for k in range(n_inst):
        try:
            vref = {t: run.results[f"vref{k}@{t}"] for t in temps}
            off = {t: run.results[f"off{k}@{t}"] for t in temps}
            gain = {t: ota_gain(off[t], run.results[f"offg{k}@{t}"]) for t in temps}
            # the sweep's last point must be the raised set point (a sweep cut short would read
            # a smaller step as the gain's)
            raised = {t: run.results[f"vmidg@{t}"] - run.results[f"vmid@{t}"] for t in temps}
        except (KeyError, TypeError) as e:
            raise ngspice.SimError(f"{run.name}: result {e} missing, see {run.folder / 'ngspice.log'}")
        bad = {t: v for t, v in raised.items() if not abs(v - GAIN_STEP) < 1e-9}
        if bad:
            raise ngspice.SimError(f"{run.name}: the set point was raised by {bad} V, not {GAIN_STEP} V "
                                   f"(a sweep cut short?), see {run.folder / 'ngspice.log'}")
        fig = offset_figures(vref, {t: vref[t] + off[t] for t in temps}, lim["ramp_share"])
        fig["vref_V"] = {str(t): v for t, v in vref.items()}
        # the OTA's gain at its switching point: the offset reading holds only where the OTA
        # works (an OTA stuck at a rail or with low gain fails this, spec/mc.toml row ota_gain)
        fig["gain"] = {str(t): v for t, v in gain.items()}
        fig["offset"] = offset_check(fig, lim)
        out.append(fig)
    return out


def dc_decks(n: int, seed0: int, n_ladder: int | None = None) -> tuple[list, list]:
    """The DC decks of n samples: [(seed, instances)] of the offset decks (chunk samples each)
    and of the ladder decks (ladder_chunk each, the first n_ladder samples, default all n).
    Ladder deck c has seed seed0 + ladder_seed_offset + c, offset deck c seed seed0 + c: fixed
    chunking, so sample i is the same sample in mc and mc-long."""
    m = mc_conditions()
    chunk, lchunk, loff = m["chunk"], m["ladder_chunk"], m["ladder_seed_offset"]
    n_ladder = n if n_ladder is None else min(n, n_ladder)
    chunks = [(seed0 + c, min(chunk, n - c * chunk)) for c in range((n + chunk - 1) // chunk)]
    lchunks = [(seed0 + loff + c, min(lchunk, n_ladder - c * lchunk))
               for c in range((n_ladder + lchunk - 1) // lchunk)]
    return chunks, lchunks


def dc_samples(ctx, n: int, seed0: int, lim: dict, sub: str = "mc", n_ladder: int | None = None,
               with_typical: bool = True, draw: str = "device") -> tuple[list[dict], dict | None]:
    """Offset of n samples, ladder of the first n_ladder (dc_decks) and both of the typical
    circuit (no draw)."""
    n_ladder = n if n_ladder is None else min(n, n_ladder)
    chunks, lchunks = dc_decks(n, seed0, n_ladder)
    cases = [ladder_case(ctx, seed, k, sub, draw=draw) for seed, k in lchunks]
    cases += [offset_case(ctx, seed, k, sub, draw=draw) for seed, k in chunks]
    if with_typical:
        cases += [ladder_case(ctx, None, 1, sub), offset_case(ctx, None, 1, sub)]
    runs = benches.run(cases, ctx.kit, "Monte Carlo DC (ladder, offset)")
    ladders = []
    for seed, k in lchunks:
        try:
            ladders += [(seed, j, r, None) for j, r in enumerate(parse_ladder(runs[f"ladder_{seed:04d}"], k))]
        except ngspice.SimError as e:
            ladders += [(seed, j, None, str(e)) for j in range(k)]
    samples = []
    for seed, k in chunks:
        try:
            offs, off_err = parse_offset(runs[f"offset_{seed:04d}"], k, lim), None
        except ngspice.SimError as e:
            offs, off_err = [None] * k, str(e)
        for j in range(k):
            i = len(samples)
            e = dict(sample=i, offset_seed=seed, offset_instance=j)
            if offs[j] is not None:
                e.update(offs[j])
            else:
                e.update(offset=dict(ok=False), error=off_err)
            if i < n_ladder:
                lseed, lj, r, err = ladders[i]
                e.update(ladder_seed=lseed, ladder_instance=lj)
                if r is not None:
                    m = monotonicity(r)
                    e.update(ladder=m, ladder_ok=m["ok"], r0=float(r[0]), r255=float(r[-1]))
                else:
                    e.update(ladder_ok=False, error=err)
            samples.append(e)
    typ = None
    if with_typical:
        typ = dict(ladder=monotonicity(parse_ladder(runs["ladder_typ"], 1)[0]), **parse_offset(runs["offset_typ"], 1, lim)[0])
    return samples, typ


# ------------------------------------------------------------------------ the flow
def run_mc(kit_name: str, n: int | None = None, seed0: int | None = None, n_tran: int | None = None,
           comp: dict | None = None, out_dir: Path | None = None, write_views: bool = False,
           n_ladder: int | None = None, with_typical: bool = True, cal_temps=None, draw: str | None = None,
           n_halves: int = 2) -> dict:
    """n samples (default: the short form's count): the DC part on all, the calibration
    transients on the first n_tran (default all), seeds from seed0 (default: spec/conditions.toml
    [mc] seed0), the process drawn per `draw` (default: the kit's first draw of [mc] draws).
    `comp` is a compile_kit result, or a planted fault's scratch build (cotile/faults.plant: the
    result names the fault in `planted`).  write_views:
    the datasheet page of this draw alone (main() writes every draw's on one page).  n_halves:
    half periods each calibration code and supply measures (the form's `halves`, default 2)."""
    n = conditions.form("mc", "short")["samples"] if n is None else n
    seed0 = mc_conditions()["seed0"] if seed0 is None else seed0
    if n < 2:
        raise ValueError(f"Monte Carlo needs at least 2 samples, got {n}")
    if seed0 < 1:
        raise ValueError(f"seed0 must be >= 1, got {seed0}")
    t0 = time.time()
    comp = comp or flow.compile_kit(kit_name)
    ctx, d = comp["ctx"], comp["design"]
    kit = ctx.kit
    draw = draw or form_draws(kit.name, "short")[0]
    kit.check_draw(draw)
    lim = offset_limits(d.predictions, kit.name)
    n_tran = n if n_tran is None else min(n_tran, n)
    out_dir = out_dir or ctx.build / "mc" / draw
    out_dir.mkdir(parents=True, exist_ok=True)
    sub = "_".join(out_dir.parts[-2:])           # the runs' folder under build/<kit>/sim
    flow.say(f"[{kit.name}] Monte Carlo ({draw} draw): {n} samples, DC decks of {mc_conditions()['chunk']} "
             f"(seeds {seed0}..), ladder + offset")
    samples, typ = dc_samples(ctx, n, seed0, lim, sub=sub, n_ladder=n_ladder, with_typical=with_typical, draw=draw)
    seeds = [seed0 + i for i in range(n)]     # transient samples: one seed each

    # (c) calibration per sample: characterise.calibrate_samples (bench view, one seed each)
    cal_note = None
    cal_temps = tuple(mc_conditions()["cal_temps"]) if cal_temps is None else tuple(cal_temps)
    if n_tran > 0:
        from . import characterise
        flow.say(f"[{kit.name}] Monte Carlo: calibration transients on {n_tran} samples")
        cal = characterise.calibrate_samples(ctx, seeds[:n_tran], sub=sub, temps=cal_temps, draw=draw,
                                             n_halves=n_halves)
        for i, e in enumerate(samples[:n_tran]):
            e["cal_seed"] = seeds[i]
            e["cal"] = _cal_summary(cal.get(seeds[i]) or {}, kit.name)
    for e in samples:
        e["ok"] = bool(e.get("ladder_ok", "ladder_seed" not in e) and e["offset"].get("ok")
                       and (e.get("cal") or {}).get("ok", "cal" not in e))

    res = dict(kit=kit.name, draw=draw, n=n, seed0=seed0, seeds=seeds, n_tran=n_tran, cal_temps=list(cal_temps),
               n_ladder=sum("ladder_seed" in e for e in samples),
               models=ctx.mc_models(mc_conditions()["corner"], seed0, draw),
               offset_limits=lim, cal_err_limit_pct=cal_err_limit(kit.name), typical=typ, samples=samples,
               cal_note=cal_note, planted=comp.get("planted"),
               rule=d.predictions.get("mirror_rule"),
               unit={k: v for k, v in (d.to_dict().get("p_unit") or {}).items() if k in ("w", "l")})
    res["summary"] = summarise(res)
    res["seconds"] = time.time() - t0
    path = out_dir / "results.json"
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(res, indent=1, default=_json))
    tmp.replace(path)
    if write_views:
        write_report([res], ROOT / "datasheets" / kit.name, long=n > conditions.form("mc", "short")["samples"])
    flow.say(f"[{kit.name}] Monte Carlo ({draw} draw) done in {res['seconds']:.0f} s -> {path}")
    return res


def _cal_summary(c: dict, kit_name: str) -> dict:
    """One sample's calibrate_samples result reduced to what the MC checks: the code inside
    0..255 (spec/mc.toml trim_code) and both margins of eq. 5.3 >= 0 (calibrable), and the worst
    calibrated error over 20-42 C x VDD min/max within +-1 % (f_pvt; None when a PVT point did
    not oscillate: that fails).  margin_pct: what the worst error leaves of the limit."""
    cal = c.get("cal") or {}
    if not cal.get("ok"):
        return dict(ok=False, calib_ok=False, err_ok=False, margins=None, err_max_pct=None, margin_pct=None,
                    error=cal.get("error") or "two-point calibration failed (no oscillation at code 64 or 192)")
    margins = [float(m) for m in cal["calib_margin"]]
    err = c.get("err_max_pct")
    calib_ok = calibrability_check(margins, kit_name) and bool(cal.get("in_range"))
    err_ok = spec.meets(err, abs_max=cal_err_limit(kit_name))
    return dict(ok=bool(calib_ok and err_ok), calib_ok=bool(calib_ok), err_ok=bool(err_ok), margins=margins,
                err_max_pct=err, margin_pct=(cal_err_limit(kit_name) - abs(err)) if err is not None else None,
                code=cal.get("code"), n_exact=cal.get("n_exact"), t_rc=cal.get("t_rc"),
                t_delay=cal.get("t_delay"), t1=cal.get("t1"), t2=cal.get("t2"),
                errs=[r["err_pct"] for r in c.get("rows", [])],
                rows=[dict(temp=r["temp"], vdd=r["vdd"], err_pct=r["err_pct"]) for r in c.get("rows", [])])


def _err_at(cal: dict, temp: float) -> float | None:
    """A sample's error at `temp`, the mean over the supplies measured there (mid-supply: the
    supply's own share of the window is kept apart, analysis/mirror.py)."""
    v = [r["err_pct"] for r in cal.get("rows", []) if r["temp"] == temp and r["err_pct"] is not None]
    return float(np.mean(v)) if v else None


def summarise(res: dict) -> dict:
    lim, cal_lim = res["offset_limits"], res["cal_err_limit_pct"]
    ok = [e for e in res["samples"] if "error" not in e]
    out = dict(n_failed_runs=len(res["samples"]) - len(ok))
    if len(ok) >= 2:
        out["offset_mV"] = statistics([e["offset_37_V"] * 1e3 for e in ok],
                                      -lim["static_max_V"] * 1e3, lim["static_max_V"] * 1e3)
        out["offset_drift_pct"] = statistics([e["drift_pct"] for e in ok], -lim["drift_max_pct"], lim["drift_max_pct"])
        out["ota_gain"] = statistics([min(e["gain"].values()) for e in ok], lim["gain_min"], None)
        out["min_step_lsb"] = describe([e["ladder"]["min_step_lsb"] for e in ok if "ladder" in e], 0.0, None)
        out["min_step_ohm"] = describe([e["ladder"]["min_step_ohm"] for e in ok if "ladder" in e], 0.0, None)
        cals = [e["cal"] for e in ok if "cal" in e and e["cal"].get("margins")]
        if cals:
            out["margin_upper"] = describe([c["margins"][0] for c in cals], 0.0, None)
            out["margin_lower"] = describe([c["margins"][1] for c in cals], 0.0, None)
            for t in res.get("cal_temps", ()):
                v = [_err_at(c, t) for c in cals]
                if any(x is not None for x in v):
                    out[f"err_{t:g}C_pct"] = describe(v)
        errs = [e["cal"]["err_max_pct"] for e in ok if "cal" in e and e["cal"].get("err_max_pct") is not None]
        if errs:
            out["cal_err_pct"] = describe(errs, -cal_lim, cal_lim)
            out["cal_margin_min_pct"] = float(cal_lim - max(abs(x) for x in errs))
    fails = {"ladder": [e["sample"] for e in res["samples"] if "ladder_seed" in e and not e.get("ladder_ok")],
             "offset": [e["sample"] for e in res["samples"] if not e["offset"].get("ok")],
             "ota_gain": [e["sample"] for e in res["samples"] if not e["offset"].get("gain_ok", True)],
             "calibrability": [e["sample"] for e in res["samples"] if "cal" in e and not e["cal"].get("calib_ok")],
             "cal_error": [e["sample"] for e in res["samples"] if "cal" in e and not e["cal"].get("err_ok")]}
    out["fails"] = fails
    out["yield"] = float(np.mean([e["ok"] for e in res["samples"]])) if res["samples"] else 0.0
    # no sample is no pass (every list of failing samples is empty then, and all() of them True)
    out["pass"] = bool(res["samples"]) and all(not v for v in fails.values()) and out["n_failed_runs"] == 0 \
        and not res.get("cal_note")
    return out


# the unmet list's row name of each check of the summary (spec/unmet.toml, block osc)
UNMET_ROWS = {"offset": "mc_offset", "ladder": "mc_ladder", "calibrability": "mc_calibrability",
              "cal_error": "mc_cal_error"}


def sample_verdicts(res: dict) -> dict:
    """{(unmet row, sample): passed} for every check each sample ran (cotile/unmet.reconcile):
    the offset on every sample, the ladder where it ran, the calibration where it ran."""
    fails = res["summary"]["fails"]
    out = {}
    for e in res["samples"]:
        if "error" in e:
            continue
        i = e["sample"]
        ran = ["offset"] + (["ladder"] if "ladder_seed" in e else []) + (["calibrability", "cal_error"] if "cal" in e else [])
        out.update({(UNMET_ROWS[k], i): i not in fails[k] for k in ran})
    return out


def rule_beside(res: dict) -> dict | None:
    """The hand rule (analysis/mirror.py) beside what this run measured: the predicted sigma of
    the post-trim error at the far edge, as sized and with this run's comparator offset sigma."""
    r = res.get("rule")
    s = res["summary"]
    if not r:
        return None
    out = dict(r)
    st = s.get("offset_mV")
    if st and res["offset_limits"].get("v_ref_V"):
        os_rel = st["sigma"] * 1e-3 / res["offset_limits"]["v_ref_V"]
        sig = mirror.error_sigma_pct(r["k_sigma_pct"] / 100, os_rel, conditions.section("oscillator")["trim_temp"],
                                     r["ramp_share"])
        out.update(offset_sigma_rel_measured_pct=os_rel * 100, error_sigma_measured_offset_pct=sig,
                   three_sigma_measured_offset_pct=mirror.SIGMAS * sig)
    m = s.get(f"err_{r['t_lo']:g}C_pct")
    if m and math.isfinite(m.get("sigma", float("nan"))):
        out["measured_sigma_pct"] = m["sigma"]
        out["measured_mean_pct"] = m["mean"]
    return out


# ------------------------------------------------------------------------ report
def _fmt(st: dict | None, unit: str = "", scale: float = 1.0, nd: int = 3) -> str:
    if not st:
        return "not measured"
    return (f"{st['mean'] * scale:.{nd}g} +- {st['sigma'] * scale:.{nd}g}{unit} "
            f"(min {st['min'] * scale:.{nd}g}, max {st['max'] * scale:.{nd}g})")


def _sig(st: dict | None) -> str:
    if not st or not math.isfinite(st.get("sigma", float("nan"))) or st["sigma"] == 0:
        return "-"
    parts = []
    if "lo_sigma" in st:
        parts.append(f"low limit {st['lo_sigma']:.1f} sigma")
    if "hi_sigma" in st:
        parts.append(f"high limit {st['hi_sigma']:.1f} sigma")
    return ", ".join(parts) or "-"


DRAW_WORDS = {"die": "process drawn once per sample (per die, the kit's process statistics), mismatch per device",
              "device": "process and mismatch drawn per device (the kit's sections as ngspice evaluates them)"}


def report_lines(res: dict, level: str = "#") -> list[str]:
    s, lim = res["summary"], res["offset_limits"]
    kit, n = res["kit"], res["n"]
    draw = res.get("draw", "device")
    n_short, chunk = conditions.form("mc", "short")["samples"], mc_conditions()["chunk"]
    title = "Monte Carlo" + (" (long)" if n > n_short else "")
    models = [l.replace(f"{ROOT}/", "") for l in res["models"]
              if not l.startswith(".param") and "stdcell" not in l and "sc_hd" not in l]
    form = "long" if n > n_short else "short"
    cmd = f"make mc{'-long' if form == 'long' else ''} KIT={kit}" + \
        ("" if [draw] == form_draws(kit, form) else f" DRAW={draw}")
    lines = [f"{level} {title}: {kit}, {draw} draw", "",
             f"{n} samples ({DRAW_WORDS.get(draw, draw)}; DC: decks of {chunk} instances, deck seeds "
             f"{res['seed0']}..{res['seed0'] + (n - 1) // chunk}"
             f"{', one die per deck' if draw == 'die' else ''}; transients: seeds "
             f"{res['seeds'][0]}..{res['seeds'][min(res['n_tran'], n) - 1] if res['n_tran'] else '-'}, one die or draw each), "
             f"model lines of seed {res['seed0']}: `{'`, `'.join(models)}`.  Ladder on {res['n_ladder']} of them, calibration "
             f"transients on {res['n_tran']} (trimmed at 37 C, read at {', '.join(f'{t:g}' for t in res.get('cal_temps', []))} C "
             f"x VDD min and max).  Generated by `{cmd}`; every figure measured in that run.", "",
             "| check | measured (mean +- sigma, min, max) | limit | distance of the limit from the mean | yield | failing samples |",
             "|---|---|---|---|---|---|"]
    f = s["fails"]

    def row(name, st, limit, fails, unit="", scale=1.0):
        # a yield means something only against a limit: a row without one ('-') shows none
        y = f"{st['yield'] * 100:.1f} %" if st and "yield" in st and limit != "-" else "-"
        lines.append(f"| {name} | {_fmt(st, unit, scale)} | {limit} | {_sig(st)} | {y} | "
                     f"{', '.join(map(str, fails[:10])) + (' ...' if len(fails) > 10 else '') if fails else 'none'} |")
    row("comparator offset at 37 C (mV)", s.get("offset_mV"), f"+-{lim['static_max_V'] * 1e3:.1f} mV", f["offset"])
    row("offset drift 20-42 C as period error (%)", s.get("offset_drift_pct"), f"+-{lim['drift_max_pct']:.2f} %", f["offset"])
    row("OTA DC gain at its switching point, lowest of 20/37/42 C", s.get("ota_gain"), f">= {lim['gain_min']:.0f}",
        f.get("ota_gain", []))
    row("smallest ladder step (LSB)", s.get("min_step_lsb"), "> 0 (monotonic)", f["ladder"])
    row("smallest ladder step (ohm)", s.get("min_step_ohm"), "> 0", f["ladder"])
    row("calibrability margin, 1.5 T_RC + t_delay - T_obj/2 (of T_obj/2)", s.get("margin_upper"), ">= 0", f["calibrability"])
    row("calibrability margin, T_obj/2 - t_delay - 0.5 T_RC (of T_obj/2)", s.get("margin_lower"), ">= 0", f["calibrability"])
    for t in res.get("cal_temps", []):
        row(f"calibrated error at {t:g} C, mean of VDD min and max (%)", s.get(f"err_{t:g}C_pct"), "-", [])
    row("calibrated error, worst of 20-42 C x VDD min/max (%)", s.get("cal_err_pct"), f"+-{res['cal_err_limit_pct']} %", f["cal_error"])
    if res["n_ladder"] < n or res["n_tran"] < n:
        lines += ["", f"**Short form: the ladder on {res['n_ladder']} and the calibration on {res['n_tran']} of the "
                  f"{n} samples; the other samples were not checked for them.**"]
    lines += ["", f"Yield (every check on a sample): {s['yield'] * 100:.1f} %.  "
              + ("All samples pass." if s["pass"] else "**Not all samples pass (see failing samples).**"), ""]
    if res.get("cal_note"):
        lines += [f"**{res['cal_note']}**", ""]
    rb = rule_beside(res)
    if rb:
        u = res.get("unit") or {}
        lines += [f"Post-trim error at {rb['t_lo']:g} C, the far edge from the trim point (hand rule, "
                  f"`cotile/analysis/mirror.py`, pMOS unit W {u.get('w')} x L {u.get('l')} um, M_REF {rb['k_ref']} / "
                  f"M_CAP {rb['k_cap']} copies): predicted sigma {rb['error_sigma_pct']:.3f} % = mirror ratio "
                  f"{rb['k_error_sigma_pct']:.3f} % (sigma_k {rb['k_sigma_pct']:.2f} %) + comparator offset "
                  f"{rb['offset_error_sigma_pct']:.3f} % (at the sized {rb['offset_sigma_rel_pct']:.1f} % of V_REF) + trim "
                  f"rounding {rb['rounding_sigma_pct']:.3f} % in quadrature; 3 sigma {rb['three_sigma_pct']:.2f} % against "
                  f"{rb['budget_pct']:.2f} % (the {rb['window_pct']:g} % window less the supply's {rb['supply_share_pct']:g} % and "
                  f"{rb['reserve_pct']:g} % for the typical design's own drift)."
                  + (f"  With this run's offset sigma ({rb['offset_sigma_rel_measured_pct']:.2f} % of V_REF) the prediction is "
                     f"{rb['error_sigma_measured_offset_pct']:.3f} % (3 sigma {rb['three_sigma_measured_offset_pct']:.2f} %)."
                     if "error_sigma_measured_offset_pct" in rb else "")
                  + (f"  **Measured** (mean of VDD min and max at {rb['t_lo']:g} C over the {res['n_tran']} samples): "
                     f"sigma {rb['measured_sigma_pct']:.3f} %, mean {rb['measured_mean_pct']:+.3f} %."
                     if "measured_sigma_pct" in rb else ""), ""]
    cal_rows = [e for e in res["samples"] if "cal" in e]
    if cal_rows:
        temps = res.get("cal_temps", [])
        pts = sorted({(r["temp"], r["vdd"]) for e in cal_rows for r in e["cal"].get("rows", [])})
        lines += [f"Every calibrated sample (error after the two-point trim, %; margin: what the worst error leaves of "
                  f"+-{res['cal_err_limit_pct']} %):", "",
                  "| sample | seed | code (interpolated) | eq. 5.3 margins | " + " | ".join(f"{t:g} C, {v:g} V" for t, v in pts)
                  + " | worst | margin | |",
                  "|---|---|---|---|" + "---|" * len(pts) + "---|---|---|"]
        for e in cal_rows:
            c = e["cal"]
            by = {(r["temp"], r["vdd"]): r["err_pct"] for r in c.get("rows", [])}
            cells = " | ".join(f"{by[p]:+.3f}" if by.get(p) is not None else "-" for p in pts)
            mg = c.get("margins")
            lines.append(f"| {e['sample']} | {e['cal_seed']} | {c.get('code', '-')} ({c['n_exact']:.2f}) | "
                         f"{mg[0]:.2f} / {mg[1]:.2f} | {cells} | {c['err_max_pct']:+.3f} | {c['margin_pct']:.3f} | "
                         f"{'pass' if c.get('ok') else '**FAIL**'} |"
                         if c.get("margins") and c.get("err_max_pct") is not None else
                         f"| {e['sample']} | {e['cal_seed']} | - | - | {cells} | - | - | **FAIL** ({c.get('error', 'no error figure')}) |")
        if "cal_margin_min_pct" in s:
            lines += ["", f"Worst margin: {s['cal_margin_min_pct']:.3f} % (worst error "
                      f"{res['cal_err_limit_pct'] - s['cal_margin_min_pct']:.3f} % of +-{res['cal_err_limit_pct']} %).", ""]
    typ = res["typical"] or {}
    if typ:
        lines += [f"Typical (no draw): offset {typ['offset_37_V'] * 1e3:.2f} mV at 37 C (systematic), drift "
                  f"{typ['drift_pct']:.3f} %, OTA gain {min(typ['gain'].values()):.0f}, smallest ladder step "
                  f"{typ['ladder']['min_step_lsb']:.3f} LSB.", ""]
    lines += ["Offset limits: " + lim["reason"] + ".", "",
              "Ladder: R_total(N) at all 256 codes, signed-off view (each unit its own mismatch draw), "
              f"{mc_conditions()['ladder_temp']} C; 1 LSB = (R(255) - R(0)) / 255 of the sample.", ""]
    listed = [r for r in unmet.find(kit, "osc", "schematic") if r.get("row", "").startswith("mc_")]
    if listed:
        lines += ["Not met, listed in spec/unmet.toml (the checks above still fail where they fail):", ""]
        lines += unmet.markdown(listed) + [""]
    return lines


def _png_name(stem: str, draw: str, first: bool) -> str:
    return f"{stem}.png" if first else f"{stem}_{draw}.png"


def write_report(results: list, out: Path, long: bool = False, stem: str | None = None) -> Path:
    """datasheets/<kit>/<stem>.md (mc.md, mc_long.md, mc_device.md: page_stem): one section per
    draw, each with its histograms (<stem>.png for the first draw, <stem>_<draw>.png for others)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out.mkdir(parents=True, exist_ok=True)
    stem = stem or ("mc_long" if long else "mc")
    kit = results[0]["kit"]
    page = [f"# Monte Carlo{' (long)' if long else ''}: {kit}", "",
            f"Draws: {', '.join(r.get('draw', 'device') for r in results)} (docs/decisions.md 18).  "
            + ("Every draw passes." if all(r["summary"]["pass"] for r in results)
               else "**Not every draw passes.**"), ""]
    for k, res in enumerate(results):
        draw = res.get("draw", "device")
        lim = res["offset_limits"]
        ok = [e for e in res["samples"] if "error" not in e]
        panels = [("offset at 37 C (mV)", [e["offset_37_V"] * 1e3 for e in ok],
                   [-lim["static_max_V"] * 1e3, lim["static_max_V"] * 1e3]),
                  ("offset drift 20-42 C, period error (%)", [e["drift_pct"] for e in ok],
                   [-lim["drift_max_pct"], lim["drift_max_pct"]]),
                  ("smallest ladder step (LSB)", [e["ladder"]["min_step_lsb"] for e in ok if "ladder" in e], [0.0])]
        cals = [e["cal"] for e in ok if "cal" in e and e["cal"].get("margins")]
        if cals:
            panels.append(("calibrability margins (of T_obj/2)", [c["margins"][0] for c in cals] + [c["margins"][1] for c in cals], [0.0]))
            errs = [c["err_max_pct"] for c in cals if c.get("err_max_pct") is not None]
            if errs:
                panels.append(("calibrated error, worst PVT point (%)", errs, [-res["cal_err_limit_pct"], res["cal_err_limit_pct"]]))
                allp = [r["err_pct"] for c in cals for r in c.get("rows", []) if r["err_pct"] is not None]
                panels.append(("calibrated error, every point 20/42 C x VDD (%)", allp,
                               [-res["cal_err_limit_pct"], res["cal_err_limit_pct"]]))
        fig, axes = plt.subplots(1, len(panels), figsize=(4 * len(panels), 3.2))
        for ax, (title, vals, limits) in zip(np.atleast_1d(axes), panels):
            ax.hist(vals, bins=max(8, min(40, len(vals) // 5)), color="tab:blue", alpha=0.8)
            for x in limits:
                ax.axvline(x, color="tab:red", ls="--")
            ax.set_title(title, fontsize=9)
        fig.suptitle(f"{res['kit']}: Monte Carlo, {res['n']} samples, {draw} draw (red: limits)", fontsize=10)
        fig.tight_layout()
        png = out / _png_name(stem, draw, k == 0)
        fig.savefig(png, dpi=80)
        plt.close(fig)
        page += report_lines(res, level="##") + [f"![histograms, {draw} draw]({png.name})", ""]
    md = out / f"{stem}.md"
    md.write_text("\n".join(page))
    return md


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="cotile.mc", description="Monte Carlo: offset, ladder monotonicity, calibration")
    p.add_argument("--kit", default="sky130")
    long = conditions.form("mc", "long")
    p.add_argument("--long", action="store_true", help=f"{long['samples']} samples (calibration on {long['transients']})")
    p.add_argument("-n", type=int, default=None, help="number of samples")
    p.add_argument("--seed", type=int, default=None, help="first seed (>= 1; default spec/conditions.toml [mc] seed0)")
    p.add_argument("--tran", type=int, default=None, help="samples that get the calibration transients")
    p.add_argument("--ladder", type=int, default=None, help="samples that get the ladder sweep (default all)")
    p.add_argument("--draw", default=None, help="die or device (default: the form's, spec/conditions.toml [mc] "
                   "draws); another draw writes its own page (mc_<draw>.md)")
    p.add_argument("--report", action="store_true",
                   help="rewrite datasheets/<kit>/mc.md and its PNGs from the last run's results (no simulation)")
    a = p.parse_args(argv)
    if unknown_kit("cotile.mc", a.kit):
        return 2
    form = "long" if a.long else "short"
    base = flow.build_dir(a.kit) / ("mc_long" if a.long else "mc")
    try:
        draws = [a.draw] if a.draw else form_draws(a.kit, form)
        for d in draws:
            get_kit(a.kit).check_draw(d)
    except (KitError, conditions.ConditionsError) as e:
        print(f"cotile.mc: {e}", file=sys.stderr)
        return 2
    if a.report:
        results = []
        for d in draws:
            path = base / d / "results.json"
            if not path.is_file():
                print(f"cotile.mc: {path} not found: run make mc KIT={a.kit} first", file=sys.stderr)
                return 2
            results.append(json.loads(path.read_text()))
        write_report(results, ROOT / "datasheets" / a.kit, long=a.long, stem=page_stem(a.kit, form, draws))
        for res in results:
            print("\n".join(report_lines(res)))
        return 0 if all(r["summary"]["pass"] for r in results) else 1
    try:
        ngspice.require_tool("ngspice", "apt-get install ngspice")
        fa = form_args(a.kit, form)
        n = a.n or fa["n"]
        n_tran = a.tran if a.tran is not None else (fa["n_tran"] if a.long else n)
        comp = flow.compile_kit(a.kit)
        # the typical (no draw) circuit once, with the first draw
        results = [run_mc(a.kit, n=n, seed0=a.seed, n_tran=n_tran, comp=comp, n_ladder=a.ladder,
                          out_dir=base / d, draw=d, with_typical=fa["with_typical"] and i == 0, n_halves=fa["n_halves"])
                   for i, d in enumerate(draws)]
    except (KitError, ValueError, RuntimeError) as e:
        print(f"cotile.mc: {e}", file=sys.stderr)
        return 2
    write_report(results, ROOT / "datasheets" / a.kit, long=a.long, stem=page_stem(a.kit, form, draws))
    for res in results:
        print("\n".join(report_lines(res)))
    return 0 if all(r["summary"]["pass"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
