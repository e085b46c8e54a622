"""Bench decks: rendered from the ngspice control scripts in benches/ and run by sim.ngspice."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import ngspice
from .. import conditions
from ..analysis import period

BENCHES = Path(__file__).resolve().parents[2] / "benches"


def _env():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCHES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(name: str, **ctx) -> str:
    return _env().get_template(f"{name}.cir.j2").render(**ctx)


@dataclass
class Ctx:
    """What a bench needs to know about the compiled oscillator."""
    kit: object
    build: Path          # build/<kit>
    netlist: Path        # osc_bench.sp: the bench view (series ladder units merged)
    netlist_split: Path  # osc_split.sp
    tc_mode: str
    netlist_signoff: Path | None = None   # osc.sp: every unit as drawn (LVS, ladder statistics)

    def models(self, corner: str, mc: bool = False, tc_mode: str | None = None):
        return self.kit.model_lines(corner, mc=mc, tc_mode=tc_mode or self.tc_mode, build=self.build)

    def mc_models(self, corner: str, seed: int, draw: str = "device", tc_mode: str | None = None):
        """Model lines of one Monte Carlo draw at `corner`: the kit's statistical sections and the
        seed; draw 'die' (a kit that can): the process of die `seed` drawn once, the mismatch per
        device; 'device': the kit's sections as ngspice evaluates them (docs/decisions.md 18)."""
        return (self.kit.model_lines(corner, mc=True, tc_mode=tc_mode or self.tc_mode, build=self.build,
                                     draw=draw, die=seed)
                + self.kit.mc_seed_lines(seed, draw))


# ---------------------------------------------------------------- resistor unit
TEMPS_TC = (-15, 0, 20, 27, 37, 42, 55)


def res_unit_cases(kit, build: Path, tc_mode: str, unit_netlist: str = "", tag: str = "flavours"):
    """Two lengths of each flavour (R = R_heads + r_len L) and, if given, the unit as drawn."""
    resistors = [
        dict(name="neg_a", kind="neg", l=10.0), dict(name="neg_b", kind="neg", l=40.0),
        dict(name="pos_a", kind="pos", l=20.0), dict(name="pos_b", kind="pos", l=80.0),
    ]
    models = kit.model_lines("tt", tc_mode=tc_mode, build=build)
    deck = render("res_unit", kit=kit, tc_mode=tc_mode, models=models, resistors=resistors,
                  unit_netlist=unit_netlist, temps=TEMPS_TC)
    name = f"res_{tag}_{tc_mode}"
    return name, build / "sim" / "res_unit" / name, deck, resistors


def fit_flavours(run, resistors, kit) -> dict:
    """Ohms per drawn square (length slope x width, heads apart) and R(T) of an 80k strip."""
    out = {}
    for kind in ("neg", "pos"):
        a, b = [r for r in resistors if r["kind"] == kind]
        width = (kit.res_neg if kind == "neg" else kit.res_pos).width
        rt = {}
        for t in TEMPS_TC:
            ra, rb = run.results[f"{a['name']}@{t}"], run.results[f"{b['name']}@{t}"]
            slope = (rb - ra) / (b["l"] - a["l"])
            rt[t] = (slope * width, ra - slope * a["l"])     # (ohm per square, heads)
        out[kind] = rt
    return out


def tc_ppm(r_of_t: dict, t_lo: float = 20, t_hi: float = 42, t_ref: float = 37) -> float:
    """TC = 1e6/R(T0) (R(Tmax) - R(Tmin)) / (Tmax - Tmin)  (thesis eq. 2.16 / 1.2 form)."""
    return 1e6 / r_of_t[t_ref] * (r_of_t[t_hi] - r_of_t[t_lo]) / (t_hi - t_lo)


def unit_curve(fl: dict, fraction: float, r_unit: float = 80e3) -> dict:
    """R(T) of an 80 kOhm unit with a neg-TC share `fraction` at 27 C, from the fitted flavours."""
    rn27, rp27 = fl["neg"][27][0], fl["pos"][27][0]
    return {t: r_unit * (fraction * fl["neg"][t][0] / rn27 + (1 - fraction) * fl["pos"][t][0] / rp27)
            for t in TEMPS_TC}


def choose_fraction(fl: dict, tc_target: float, f_min: float) -> tuple[float, list]:
    """Sweep the neg-TC share 0..1, return the share in [f_min, 1] whose unit TC is nearest
    the target (what the two flavours can reach bounds it) and the sweep itself.  f_min keeps
    a real negative-TC strip in every unit (the brief: each unit combines both)."""
    fr = np.linspace(0.0, 1.0, 401)
    sweep = [(float(f), tc_ppm(unit_curve(fl, f))) for f in fr]
    best = min((p for p in sweep if p[0] >= f_min), key=lambda p: abs(p[1] - tc_target))
    return best[0], sweep


# ---------------------------------------------------------------- reference resistor, DC
def rref_dc_case(ctx: Ctx, name: str, netlist: Path, codes, temps=(37.0,), corner: str = "tt",
                 mc: bool = False, seed: int | None = None, view: str = "signed-off view", sub: str = "rref_dc"):
    """R_REF(N) of `netlist`'s rref at `codes` and `temps` (rref_dc.cir.j2); with mc=True the
    kit's mismatch sections and `seed` (one Monte Carlo sample per run)."""
    kit = ctx.kit
    models = ctx.mc_models(corner, seed) if mc else ctx.models(corner)
    deck = render("rref_dc", kit=kit, view=view, temps=list(temps), corner=corner, models=models,
                  netlist=netlist, v_ref=0.15, vdd=kit.vdd_nom,
                  codes=[(n, [(n >> b) & 1 for b in range(8)]) for n in codes])
    return name, ctx.build / "sim" / sub / name, deck


def rref_table(run, codes, temps) -> dict:
    """{temp: numpy array of R(N) over codes} from an rref_dc run."""
    if not run.ok:
        raise ngspice.SimError(f"{run.name}: rref_dc failed, see {run.folder / 'ngspice.log'}")
    return {t: np.array([run.results[f"r_{n}@{t}"] for n in codes]) for t in temps}


# ---------------------------------------------------------------- oscillator transient
T_EN = 1e-6          # enable edge of every transient (the core starts from power-down)
T_VDD_STEP = 1e-6    # supply and logic-level ramps between segments


def half_period_estimate(code: int, margin: float = 1.2) -> float:
    """T/2 at this code from R scaling alone (T' ~ R), with a margin for slow corners."""
    return 0.5 / 32768.0 * period.r_total(code) / period.r_total(period.CODE_NOMINAL) * margin


# Where a segment ends when the half period is known (plan_segments' th): this far past the
# predicted last crossing it needs, in half periods.  The prediction runs late by the start's
# short first half (5-25 % of one) and may be off by a few % per half period either way; 0.35
# put the end, and the next segment's supply step, 0.26-0.57 half periods after the last crossing
# in the window, well before the next one, on every stage-B deck of both kits' CI runs of
# 2026-12-18 (docs/decisions.md 20).
TIGHT_END = 0.35


def plan_segments(conditions, n_halves: int = 2, settle_start: int = 1, th: float | None = None, kit=None,
                  settle_supply: int = 0):
    """Segments (t_start, vdd, code, settle) of one transient for a list of (vdd, code).

    The first segment holds the start-up (first ramp from the enable edge) and drops one
    half period.  A later segment begins with a supply and/or code change (ramped over
    T_VDD_STEP); measurement starts at the first crossing after the ramp, so the half
    period the change fell in is never measured.  After a supply change alone `settle_supply`
    more are dropped (the kit module's tran_settle_supply: sky130's bias takes one, sg13g2's
    none; docs/decisions.md 20); after a code change one more is dropped (the first was 800
    ppm off: V_REF and the comparator settle).  Each segment then measures `n_halves`.
    `settle_start`: half periods dropped after the enable (the kit module's
    tran_settle_start: how long the bias takes).

    Without `th` each segment is sized from the code's half period estimated by R scaling with
    20 % margin (half_period_estimate), since a corner or a draw can be that far off: windows
    then hold 1-3 crossings more than they measure (18-25 % of a CI deck's crossings, each
    ~900 time points).  With `th`, the half period measured at this code (the calibration's, at
    the trim point), the plan predicts the crossings (the kit's start-up: `kit`
    tran_start_crossings and tran_start_time) and ends each segment TIGHT_END past the last one
    it needs; one code only.  A window that still misses a crossing measures not ok, and the
    caller reruns the deck without `th` (characterise.rerun_missed).
    Returns (segments, t_stop)."""
    if th is not None:
        return _plan_tight(conditions, n_halves, settle_start, th, kit, settle_supply)
    segs, t = [], 0.0
    prev = None
    for k, (vdd, code) in enumerate(conditions):
        th = half_period_estimate(code)
        settle = settle_start if prev is None else 1 if code != prev[1] else settle_supply
        segs.append((t, vdd, code, settle))
        if k == 0:
            t = T_EN + (1 + settle + n_halves + 0.4) * th
        else:
            t += T_VDD_STEP + (1 + settle + n_halves + 0.3) * th
        prev = (vdd, code)
    return segs, t


def _plan_tight(conditions, n_halves: int, settle_start: int, th: float, kit, settle_supply: int = 0):
    """plan_segments with a known half period `th` (one code).  Crossing k of the first window
    (counted from measure.segments' t_from, 2 us) comes at about
        T_EN + tran_start_time + (k - tran_start_crossings + 1) th,
    late by the short first half; the first window needs k = settle_start + n_halves.  A later
    segment's step lands 0.26-0.57 th after a crossing, so the half it falls in ends 0.43-0.74 th
    later, and settle_supply + n_halves more follow: each later window is (1 + settle_supply +
    n_halves) th."""
    codes = {c for _, c in conditions}
    if len(codes) != 1:
        raise ValueError(f"a plan from a known half period holds one code, got {sorted(codes)}")
    if not th > 0:
        raise ValueError(f"half period {th!r}: not a positive number")
    if kit is None:
        raise ValueError("a plan from a known half period needs the kit (its start-up crossings)")
    segs, t = [], 0.0
    for k, (vdd, code) in enumerate(conditions):
        settle = settle_start if k == 0 else settle_supply
        segs.append((t, vdd, code, settle))
        if k == 0:
            last = settle + n_halves
            t = T_EN + kit.tran_start_time + (last - kit.tran_start_crossings + 1 + TIGHT_END) * th
        else:
            t += (1 + settle + n_halves) * th
    return segs, t


def _pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.9g} {v:.4g}" for t, v in points) + ")"


def segment_sources(segments, t_en: float = T_EN):
    """Bench sources of a segmented transient: VDD, en and the code bits as PWL, every logic
    level following VDD (a change ramps over T_VDD_STEP)."""
    def levels(value_of):
        pts = [(0.0, value_of(segments[0]))]
        for seg in segments[1:]:
            pts.append((seg[0], pts[-1][1]))
            pts.append((seg[0] + T_VDD_STEP, value_of(seg)))
        return pts
    vdd_pts = levels(lambda s: s[1])
    en_pts = [(0.0, 0.0), (t_en, 0.0), (t_en + 10e-9, segments[0][1])] + \
             [p for p in vdd_pts[1:] if p[0] > t_en]
    codes = [_pwl(levels(lambda s, b=b: s[1] if (s[2] >> b) & 1 else 0.0)) for b in range(8)]
    return _pwl(vdd_pts), _pwl(en_pts), codes


# The truncation-error factor of the oscillator transients is a kit fact (kit.tran_trtol,
# docs/decisions.md 9); the jitter bench passes trtol=1.


def osc_case(ctx: Ctx, name: str, corner: str, temp: float, vdd: float, code: int, tstop: float,
             split: bool = False, en_src: str | None = None, vdd_src: str | None = None,
             t_en: float = T_EN, tmax: float = 200e-9, sub: str = "osc_tran",
             extra_lines: tuple = (), tc_mode: str | None = None, noise: dict | None = None,
             chgtol: float = 1e-18, segments=None, mc_seed: int | None = None, trtol: int | None = None,
             code_levels=None, mc_draw: str = "device"):
    """One oscillator transient (osc_tran.cir.j2).  With `segments` (from plan_segments) the
    supply and the code change inside the run; vdd/code/tstop are then taken from them.
    mc_seed: one Monte Carlo draw (kit's statistical sections) instead of the corner; mc_draw how
    its process is drawn ('die' or 'device', Ctx.mc_models).
    code_levels: the eight code pins held at these voltages (V) instead of 0/VDD (the top-level
    bench hands the store's latched levels over to the oscillator run, cotile/top.py).
    noise: the jitter bench's comparator-input noise (density, nt, rms): the bench view with
    the noise input (osc_noise.sp) and noise_source at [oscillator] noise_seed up to tstop."""
    kit = ctx.kit
    from ..blocks.netlist import SPLIT_SUPPLIES
    supplies = [f"vdd_{s}" for s in SPLIT_SUPPLIES] if split else ["vdd"]
    if segments:
        vdd_src, en_src, code_src = segment_sources(segments, t_en)
        vdd = max(s[1] for s in segments)
    else:
        en_src = en_src or f"PWL(0 0 {t_en:.9g} 0 {t_en + 10e-9:.9g} {vdd})"
        vdd_src = vdd_src or f"{vdd}"
        code_src = [f"{vdd if (code >> b) & 1 else 0}" for b in range(8)]
    if code_levels is not None:
        code_src = [f"{v:.6g}" for v in code_levels]
    models = (ctx.mc_models(corner, mc_seed, mc_draw, tc_mode) if mc_seed is not None
              else ctx.models(corner, tc_mode=tc_mode))
    noise_seed = conditions.section("oscillator")["noise_seed"] if noise else None
    deck = render("osc_tran", kit=kit, corner=corner if mc_seed is None
                  else f"{corner}, Monte Carlo seed {mc_seed} (process per {mc_draw})",
                  temp=temp, vdd=vdd, code=code if not segments else "/".join(str(s[2]) for s in segments),
                  split=split, code_src=code_src, segments=segments or [],
                  models=models, netlist=ctx.netlist, netlist_split=ctx.netlist_split,
                  netlist_noise=ctx.netlist.parent / "osc_noise.sp", noise=noise,
                  noise_seed=noise_seed, noise_source=noise_source("Vnoise", "vin", "vcap", noise["rms"], noise["nt"],
                                                                   tstop, noise_seed) if noise else None,
                  chgtol=f"{chgtol:g}", trtol=trtol or kit.tran_trtol,
                  supplies=supplies, vdd_src=vdd_src, en_src=en_src, t_en=t_en, tstop=f"{tstop:.6g}",
                  tstep="10n", tmax=f"{(min(tmax, noise['nt']) if noise else tmax):.3g}", extra_lines=list(extra_lines))
    return name, ctx.build / "sim" / sub / name, deck


def run(cases, kit, label):
    return ngspice.run_many(cases, kit, label)


# ---------------------------------------------------------------- the jitter bench's noise source
# ngspice 45 cannot fix the draws of trnoise: its white part comes from a pool of Gaussian
# numbers that ngspice fills once from srand(getpid()) (initw in frontend/trannoise/wallace.c).
# Measured here: the same deck gives a new sequence on every run with `.option seed=N`, with
# `set rndseed=N` (1, 7, 8) in .spiceinit or in .control, and with `setseed N` before `tran`;
# with getpid() pinned (a diagnostic LD_PRELOAD, not used by the project) every run gives one
# sequence whatever the seed (docs/decisions.md 19).  So the bench draws the same waveform as
# trnoise(NA NT 0 0) itself: a Gaussian sample of rms NA every NT, 0 at t = 0, linear in
# between, from numpy's PCG64 at spec/conditions.toml [oscillator] noise_seed, and hands it
# to ngspice as a PWL source.  The same seed and inputs give the same deck, byte for byte.

def white_noise(rms: float, nt: float, tstop: float, seed: int) -> np.ndarray:
    """Samples x_k at t = k nt, k = 0..ceil(tstop/nt): x_0 = 0, then rms x N(0, 1) drawn in order
    from PCG64(seed); a longer run extends the same sequence (sample k does not depend on tstop)."""
    if not (rms >= 0 and nt > 0 and tstop > 0) or seed is None or seed < 0:
        raise ValueError(f"white noise needs rms >= 0, nt > 0, tstop > 0, seed >= 0: {rms}, {nt}, {tstop}, {seed}")
    n = int(np.ceil(tstop / nt - 1e-9))
    rng = np.random.Generator(np.random.PCG64(seed))
    return np.concatenate(([0.0], rms * rng.standard_normal(n)))


def noise_source(name: str, plus: str, minus: str, rms: float, nt: float, tstop: float, seed: int,
                 per_line: int = 6) -> str:
    """The deck lines of a voltage source `name` (plus, minus) carrying white_noise(rms, nt,
    tstop, seed) as a PWL waveform (trnoise's: linear between samples)."""
    x = white_noise(rms, nt, tstop, seed)
    pts = [f"{k * nt:.9g} {v:.7e}" for k, v in enumerate(x)]
    body = "\n".join("+ " + "  ".join(pts[i:i + per_line]) for i in range(0, len(pts), per_line))
    return f"{name} {plus} {minus} dc 0 pwl(\n{body} )"


def noise_case(ctx: Ctx, corner: str, temp: float, vdd: float, code: int):
    """The static-bias .noise bench (osc_noise.cir.j2)."""
    deck = render("osc_noise", kit=ctx.kit, corner=corner, temp=temp, vdd=vdd, code=code,
                  bits=[(code >> b) & 1 for b in range(8)], models=ctx.models(corner),
                  netlist=ctx.netlist, netlist_front=ctx.netlist.parent / "front.sp", vlo=0.0, vhi=0.6, n_iter=36)
    name = f"noise_{corner}"
    return name, ctx.build / "sim" / "noise" / name, deck


def input_noise_density(run, f_lo: float = 1e3, f_hi: float = 1e6) -> float:
    """White-equivalent input-referred density over f_lo..f_hi (V/rtHz): the level whose power
    in that band equals the simulated spectrum's (flicker included), which the transient-noise
    source then reproduces."""
    if not run.ok or not (run.folder / "noise.txt").is_file():
        raise ngspice.SimError(f"{run.name}: no noise spectrum, see {run.folder / 'ngspice.log'}")
    w = run.table("noise.txt")
    f = w["frequency"]
    v = w[[k for k in w if k != "frequency"][0]]
    m = (f >= f_lo) & (f <= f_hi)
    return float(np.sqrt(np.trapezoid(v[m] ** 2, f[m]) / (f[m][-1] - f[m][0])))
