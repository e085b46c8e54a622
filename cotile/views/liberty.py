"""Liberty view of the 8T trim store (issue 5 item 6), from our own SPICE characterisation.

    python -m cotile.views.liberty --kit sky130 [--corners tt,ss,ff]

writes views/store_<kit>_<corner>.lib (one small library per corner: Liberty holds one
operating condition per library) and build/<kit>/store/liberty/<corner>.json (the measured
numbers).  Each library is characterised at its point of spec/conditions.toml [liberty]: the
device corner, the temperature and the supply (tt at nominal, ss at the brief's low supply
edge, ff at the high one).  What is characterised (benches/store_lib.cir.j2, the store's own
periphery netlist with the kit's standard cells by reference from $PDK_ROOT):

- sdin setup and hold to the rising sclk edge, for each data edge: the data edge swept in
  20 ps steps, then again in 2 ps steps from 10 ps above the coarse limit down to the step
  that failed (a second deck, its simulator points forced every 10 ps around each test edge);
  every test edge follows a reload edge that captures the opposite value with the data half a
  period away; the constraint is the smallest distance at which stage 0 captures the right
  value with its clock-to-q at most 10 % above its value far from the edge (push-out).
  Liberty names a constraint by the data pin's transition it limits: setup rise is the data
  rising before the edge (a 1 captured), hold rise the data rising after the edge (a 0 held);
- sclk -> sdout delay and sdout transition (20-80 %), rising and falling, into C_LOAD;
- input capacitance of sclk, sdin and rst_n: the charge their source delivers over one
  rising edge / VDD (effective capacitance, Miller included);
- leakage of the whole 16 x 16 store awake and idle at the corner, per rail: the periphery
  from the store's leakage bench (vdd: the output latches; vdd_p: the rest) plus 256 x the cell
  bench's worse state per rail: the array supply's part on vdd_cell, the read bitline's on
  vdd_p (the precharge feeds it in the store).

Scalar tables (one input edge, one load): the serial interface is a slow configuration port
(a few MHz at most); the figures are for a static timing check of that port, not for a
characterised timing library across slews and loads.  cotile/views/liberty_check.py checks
every committed library against a simulation of its own (tests/test_store_liberty.py).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from .. import conditions
from ..analysis import sram
from ..kits import get_kit, unknown_kit
from ..sim import benches, ngspice

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 6e-9
EDGE = 100e-12            # input edges 0-100 % (20-80 %: 60 ps)
C_LOAD = 10e-15
STEP = 20e-12             # coarse sweep of the data edge
FINE = 2e-12              # fine sweep around the coarse constraint
FINE_ABOVE = 10e-12       # the fine sweep starts this far above the coarse constraint (the coarse
                          # deck runs at the 50 ps max step: its push-out near the limit reads a
                          # few ps off the converged one), and ends one fine step above the
                          # coarse point that failed
# data-edge distances swept, far to past capture, per kind (a setup limit lies in 0..0.3 ns, a
# hold limit in -0.2..0.1 ns on both kits; a limit outside is refused, not clipped)
SWEEP = {"setup": (0.3e-9, 0.0), "hold": (0.1e-9, -0.2e-9)}
N_WARM = 20
LOADER_BITS = 16          # stages of the loader: the bit captured at edge k leaves at sdout at edge k + 15
PUSHOUT = 1.10
# clock to sdout and its transition are read on the first warm block's edges 16..19 (the 1 of
# edge 1 and the 0 of edge 2 ... at sdout), each with simulator points forced every ARC_STEP
# for ARC_WINDOW after the edge: at the deck's 50 ps max step alone, sky130's sdout transitions
# read 2-6 % long and clk->sdout rise 1 % long against the same circuit at 5 ps everywhere
# (2026-12-17, tests/test_store_liberty.py's check reads the 5 ps values)
ARC_STEP = 10e-12
ARC_WINDOW = 1.2e-9
EDGE_WINDOW = 0.6e-9      # the fine deck's test edges: points forced every ARC_STEP from before the
                          # data move to this far after the edge (the clock-to-q that decides a
                          # constraint: near the limit, 3-11 % short at the 50 ps max step alone)
N_CELLS = 256
# Liberty's name of each constraint, by (kind, value captured): the data pin's transition the
# constraint limits (setup: the move to the value captured; hold: the move away after the edge)
CONSTRAINTS = {("setup", 1): "setup_rise", ("setup", 0): "setup_fall",
               ("hold", 0): "hold_rise", ("hold", 1): "hold_fall"}


CORNER_WORDS = {"tt": "typical", "ss": "slow", "ff": "fast"}
SUPPLY_WORDS = {"nom": "the nominal supply", "min": "the low supply edge, nominal x (1 - tolerance)",
                "max": "the high supply edge, nominal x (1 + tolerance)"}


def points() -> dict:
    """Characterisation points of spec/conditions.toml [liberty]: corner -> (temperature,
    supply name); the leakage and the timing of one library share its one operating condition."""
    return {p["corner"]: (p["temp"], p["supply"]) for p in conditions.section("liberty")["points"]}


def point(kit_name: str, corner: str) -> tuple:
    """(temperature, supply name, VDD in volts) of one library."""
    temp, supply = points()[corner]
    return temp, supply, conditions.volts(kit_name, supply)


def lib_path(kit_name: str, corner: str) -> Path:
    return ROOT / "views" / f"store_{kit_name}_{corner}.lib"


def coarse_sweeps() -> dict:
    """(kind, value) -> data-edge distances, far to near: every constraint on the coarse grid."""
    out = {}
    for (kind, value) in CONSTRAINTS:
        far, near = SWEEP[kind]
        out[(kind, value)] = [float(d) for d in np.round(np.arange(far, near - 1e-15, -STEP), 15)]
    return out


def fine_sweeps(coarse: dict) -> dict:
    """(kind, value) -> 2 ps points from FINE_ABOVE above each coarse constraint down to one fine
    step above the coarse point that failed, far to near."""
    n_above, n_below = int(round(FINE_ABOVE / FINE)), int(round(STEP / FINE))
    return {k: [float(np.round(coarse[k] + j * FINE, 15)) for j in range(n_above, -n_below, -1)] for k in CONSTRAINTS}


class Stim:
    def __init__(self, vdd: float, sweeps: dict | None = None, forced: bool = False):
        """sweeps: (kind, value) -> distances (default: the coarse grid); forced: points forced
        every ARC_STEP around every test edge (the fine deck), else around the arc edges only."""
        self.vdd = vdd
        self.sweeps = coarse_sweeps() if sweeps is None else sweeps
        self.forced = forced
        self.w = {"sclk": [(0.0, 0.0)], "sdin": [(0.0, 0.0)], "rst_n": [(0.0, 0.0)]}
        self.edges = []          # (t_edge, kind, distance, value captured if right)
        self.t0 = 20e-9

    def move(self, name, t, v):
        last_t, last_v = self.w[name][-1]
        if abs(last_v - v) < 1e-12:
            return
        assert t >= last_t, (name, t, last_t)
        self.w[name] += [(t, last_v), (t + EDGE, v)]

    def build(self):
        """The plan, one sclk edge each: N_WARM warm edges (data half a period away, the value
        alternating: the clock-to-q references, and sdout moving on the last four), then for
        each swept point a reload edge (the opposite value, data half a period away) and the
        test edge.  The reload makes each test start from a known stage-0 value whatever the
        test before it captured: without it, a failed capture of one data edge left the next
        test (the other edge) with no transition to see, and the nearer points of both sweeps
        failed together (sky130 tt: setup rise read 80 / 62 ps where its own edge passes to
        ~50 ps; 2026-12-17)."""
        self.move("rst_n", 5e-9, self.vdd)
        plan = [("warm", PERIOD / 2, k % 2) for k in range(N_WARM)]
        for kind in ("setup", "hold"):
            for d0, d1 in zip(self.sweeps[(kind, 0)], self.sweeps[(kind, 1)], strict=True):
                for v, d in ((0, d0), (1, d1)):
                    plan += [("reload", PERIOD / 2, 1 - v), (kind, d, v)]
        # sdin's transitions in time order: (time of the 50 % point, value)
        moves = []
        for k, (kind, d, v) in enumerate(plan):
            te = self.t0 + k * PERIOD
            if kind == "setup":
                moves.append((te - d, v))                 # to v, d before the edge
            elif kind == "hold":
                # v in place half a period before the edge, away to 1 - v at d after it
                moves += [(te - PERIOD / 2, v), (te + d, 1 - v)]
            else:
                moves.append((te - PERIOD / 2, v))
            self.edges.append((te, kind, float(d), v))
        moves.sort()
        cur = 0
        for t, v in moves:
            if v != cur:
                self.move("sdin", t - EDGE / 2, self.vdd * v)
                cur = v
        for k in range(len(plan)):
            te = self.t0 + k * PERIOD
            self.move("sclk", te - EDGE / 2, self.vdd)
            self.move("sclk", te + PERIOD / 2 - EDGE / 2, 0.0)
        self.t_stop = self.t0 + len(plan) * PERIOD + PERIOD
        self.arc_edges = [self.t0 + k * PERIOD for k in range(LOADER_BITS, N_WARM)]
        # pin-charge windows: a rising sclk edge among the warm cycles, a rising sdin edge
        te = self.t0 + 3 * PERIOD
        self.cap_clk = (te - EDGE, te + PERIOD / 2 - EDGE)
        t_up = next(t for t, v in sorted(moves) if v == 1 and t > self.t0 + 2 * PERIOD)
        self.cap_d = (t_up - EDGE, t_up + PERIOD / 3)
        return self

    def spice(self) -> str:
        lines = ["* store_lib stimulus, generated by cotile/views/liberty.py"]
        for name, pts in self.w.items():
            body = " ".join(f"{t:.12g} {v:.4g}" for t, v in pts)
            lines.append(f"V{name} {name} 0 PWL({body})")
        # a dummy source whose PWL corners force a simulator point every ARC_STEP around the
        # edges where clock to sdout is read and (fine deck) around every test edge, from
        # before its data move (1 uV steps into 1 kOhm: no circuit effect)
        windows = [(te - 30e-12, te + ARC_WINDOW) for te in self.arc_edges]
        if self.forced:
            windows += [(te - max(d if kind == "setup" else -d, 0.0) - EDGE / 2 - 60e-12, te + EDGE_WINDOW)
                        for te, kind, d, _ in self.edges if kind in ("setup", "hold")]
        times = sorted({round(a + j * ARC_STEP, 15) for a, b in windows for j in range(int(round((b - a) / ARC_STEP)) + 1)})
        pts = [(0.0, 0.0)] + [(x, 1e-6 * (j % 2)) for j, x in enumerate(times) if x > 0]
        lines.append("Vfine fine 0 PWL(" + " ".join(f"{t:.12g} {v:.3g}" for t, v in pts) + ")")
        lines.append("Rfine fine 0 1k")
        return "\n".join(lines) + "\n"


def lib_case(kit, corner: str, temp: float, vdd: float, folder: Path, netlist: Path, st: Stim, tag: str = ""):
    name = f"lib_{corner}{tag}"
    f = folder / name
    f.mkdir(parents=True, exist_ok=True)
    from .. import store
    deck = benches.render("store_lib", kit=kit, corner=corner, temp=temp, vdd=vdd,
                          models=store.models(kit, corner), netlist=netlist, abits=2, words=4, bits=16,
                          period=PERIOD, edge=EDGE, c_load=C_LOAD,
                          options="\n".join(tuple(kit.store_tran_options) + store.TRAN_OPTIONS),
                          t_step=5e-12, t_stop=st.t_stop, t_max=50e-12,
                          t_cap_clk=st.cap_clk, t_cap_d=st.cap_d)
    stim = st.spice()
    # the folder already holds this very deck and stimulus, run to its end (what --reuse reads)
    old = [f / n for n in ("deck.cir", "stim.sp")]
    REUSABLE[name] = all(p.is_file() for p in old) and old[0].read_text() == deck and old[1].read_text() == stim
    (f / "stim.sp").write_text(stim)
    return (name, f, deck)


REUSABLE: dict = {}


def run_cases(cases, kit, label: str, reuse: bool = False, timeout: float = 3600) -> dict:
    """ngspice.run_many on the cases; with reuse, a serial-interface deck whose folder already
    holds the same deck and stimulus and a finished run of it (its wave and a log without a
    failure) is read from there instead (its cpu: None, marked reused)."""
    out = {}
    if reuse:
        for name, f, deck in cases:
            log = f / "ngspice.log"
            if REUSABLE.get(name) and (f / "wave.txt").is_file() and log.is_file():
                text = log.read_text(errors="replace")
                if text.strip() and not any(w in text.lower() for w in ("fatal", "aborted", "timestep too small")):
                    res = {}
                    for line in text.splitlines():
                        parts = line.split()
                        if len(parts) >= 3 and parts[0] == "RESULT":
                            try:
                                res[parts[1]] = float(parts[2])
                            except ValueError:
                                res[parts[1]] = parts[2]
                    out[name] = ngspice.Run(name=name, folder=f, ok=True, seconds=0.0, results=res, log=text, cpu=None)
                    out[name].reused = True
                    print(f"  [{kit.name}] {label}: {name} read from its last run (same deck and stimulus)",
                          file=sys.stderr, flush=True)
    rest = [c for c in cases if c[0] not in out]
    if rest:
        out.update(ngspice.run_many(rest, kit, label, timeout=timeout))
    return out


def _crossings(t, y, level):
    """Times where y crosses level (linear interpolation), with direction +1/-1.  A sample
    exactly at the level counts as above it, so a crossing through a sample is seen once (the
    sign of y - level is 0 there, and a product of signs missed it: a clock edge whose midpoint
    fell on a forced simulator point was not seen, and the capture after it was read against the
    edge before)."""
    above = np.asarray(y) >= level
    idx = np.nonzero(above[:-1] != above[1:])[0]
    out = []
    for i in idx:
        tc = t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
        out.append((tc, 1 if y[i + 1] > y[i] else -1))
    return out


def least_passing(points) -> float | None:
    """The constraint of one swept data edge: the smallest distance d such that every swept
    distance >= d passes (points: (distance, passed) in any order).  A pass nearer than the
    first failure (a capture that is right by chance past the edge) does not count.  None if
    the farthest point fails or the nearest passes (no failure seen: the limit lies outside
    the sweep, and the nearest point would pass as the limit)."""
    best, failed = None, False
    for d, ok in sorted(points, key=lambda p: -p[0]):
        if not ok:
            failed = True
            break
        best = d
    return best if failed else None


def read_lib(run, st: Stim, vdd: float, fails_at: dict | None = None) -> dict:
    """What one serial-interface deck measured.  fails_at: Liberty constraint name -> a distance
    known to fail (the fine deck: the coarse point that failed, one fine step below its nearest
    point), added to its sweep: a fine sweep passing down to its nearest point then puts the
    limit there (the coarse deck reads the push-out near a limit short, so a point it fails
    fails)."""
    if not run.ok:
        raise ngspice.SimError(f"liberty bench {run.name} failed: see {run.folder}/ngspice.log")
    w = run.table()
    t, q, so = w["time"], w["v(xperiph.sq0)"], w["v(sdout)"]
    clk = [tc for tc, d in _crossings(t, w["v(sclk)"], vdd / 2) if d > 0]
    qx = _crossings(t, q, vdd / 2)
    rows = []
    for te, kind, d, cap in st.edges:
        tc = min(clk, key=lambda x: abs(x - te))
        nxt = tc + PERIOD * 0.9
        got = int(float(np.interp(nxt, t, q)) > vdd / 2)
        after = [x for x, _ in qx if tc < x < nxt]
        rows.append(dict(kind=kind, d=d, value=cap, ok=got == cap, clk_q=(after[0] - tc) if after else None))

    out = {}
    for (kind, value), name in CONSTRAINTS.items():
        # reference clock-to-q: the warm cycles' (data half a period from the edge)
        ref = float(np.median([r["clk_q"] for r in rows if r["kind"] == "warm" and r["value"] == value
                               and r["clk_q"] is not None]))
        pts = [(r["d"], r["ok"] and r["clk_q"] is not None and r["clk_q"] <= PUSHOUT * ref)
               for r in rows if r["kind"] == kind and r["value"] == value]
        if fails_at and name in fails_at:
            pts.append((fails_at[name], False))
        out[name] = least_passing(pts)
        out[f"clk_q_{name}_ref"] = ref
    # clock to out (sdout) and its transition, on the arc edges (first warm block, sdout moving)
    sx = _crossings(t, so, vdd / 2)
    lo, hi = _crossings(t, so, 0.2 * vdd), _crossings(t, so, 0.8 * vdd)
    delays = {1: [], -1: []}
    trans = {1: [], -1: []}
    for te in st.arc_edges:
        tc = min(clk, key=lambda x: abs(x - te))
        for x, dr in sx:
            if tc < x < tc + PERIOD * 0.9:
                delays[dr].append(x - tc)
                a = [y for y, dd in lo if dd == dr and abs(y - x) < 1e-9]
                b = [y for y, dd in hi if dd == dr and abs(y - x) < 1e-9]
                if a and b:
                    trans[dr].append(abs(b[0] - a[0]))
    for dr, name in ((1, "rise"), (-1, "fall")):
        if len(delays[dr]) != len(st.arc_edges) // 2:
            raise ngspice.SimError(f"{run.name}: sdout {name}s {len(delays[dr])} times on the {len(st.arc_edges)} arc "
                                   f"edges, not every other one: see {run.folder}")
        out[f"clk_out_{name}"] = float(np.mean(delays[dr]))
        out[f"out_trans_{name}"] = float(np.mean(trans[dr])) if trans[dr] else None
    out["cap_sclk"] = abs(run.results["q_sclk"]) / vdd
    out["cap_sdin"] = abs(run.results["q_sdin"]) / vdd
    out["captures"] = rows
    out["wrong_far"] = [r for r in rows if abs(r["d"]) >= 0.5e-9 and r["d"] > 0 and not r["ok"]]
    return out


def read_periphery(run, temp: float) -> tuple:
    """(vdd, vdd_p) currents (A) of the store leakage bench's awake point at `temp`."""
    if not run.ok:
        raise ngspice.SimError(f"liberty leakage bench {run.name} failed: see {run.folder}/ngspice.log")
    k = f"{temp:g}"
    return run.results[f"awake_vdd@{k}"], run.results[f"awake_p@{k}"]


def leakage(kit, corner: str, temp: float, vdd: float, folder: Path, netlist: Path) -> dict:
    """Whole 16 x 16 store awake and idle at one corner, temperature and supply, per rail (A):
    vdd the periphery's output latches; vdd_p the rest of the periphery (store leakage bench) and
    256 x the read bitline's leakage of the cell bench's worse state; vdd_cell 256 x the array
    supply's of the worse state."""
    from .. import store
    spec = store.load_spec()
    choice = store.design_choice(kit.name, spec)
    c = sram.candidate(choice["cell"], kit.lmin, kit.wmin, kit.thick)
    cases = store.cell_cases(kit, c, folder / "cell", [corner], temps=(temp,), vdd=vdd)
    cases.append(store.leak_case(kit, f"leak_{corner}", folder / "leak", netlist, 16, 16, corner,
                                 [(temp, ("awake",))], vdd=vdd))
    runs = ngspice.run_many(cases, kit, f"liberty leakage {corner}")
    cell = store.read_cell(runs, f"{c.name}_{corner}", kit, temp, vdd=vdd)
    periph_vdd, periph_p = read_periphery(runs[f"leak_{corner}"], temp)
    # a periphery current above 1 uA is no leakage: a latch sat on its metastable point
    if periph_vdd + periph_p > 1e-6 or not cell["states_ok"] or cell["leak_rail"] is None:
        raise ngspice.SimError(f"liberty leakage {corner}: periphery {periph_vdd + periph_p:.3g} A, "
                               f"cell states held {cell['states_ok']}: see {folder}")
    rail = cell["leak_rail"]
    return dict(vdd=periph_vdd, p=periph_p + N_CELLS * rail["rbl"], cell=N_CELLS * rail["cell"],
                periph_p=periph_p, cell_rbl=rail["rbl"], cell_supply=rail["cell"])


def characterise(kit_name: str, corners=None, reuse: bool = False) -> dict:
    """One library per corner (default: every point of spec/conditions.toml [liberty]): the coarse
    sweep deck, then the fine one inside each constraint's step, then the leakage decks.  reuse:
    a serial-interface deck already run with the same deck and stimulus is read, not run again
    (run_cases)."""
    from .. import store
    kit = get_kit(kit_name)
    corners = tuple(points()) if corners is None else corners
    at = {cn: point(kit_name, cn) for cn in corners}
    spec = store.load_spec()
    c = sram.candidate(store.design_choice(kit_name, spec)["cell"], kit.lmin, kit.wmin, kit.thick)
    folder = store.store_dir(kit_name) / "liberty"
    folder.mkdir(parents=True, exist_ok=True)
    net = store.write_store(kit, c, folder, 16, 16)
    # timing on the 4 x 16 periphery: the same 16-stage loader and sdout buffer as 16 x 16
    # (sclk and sdin reach nothing else), fewer decoder nodes to integrate
    net_t = store.write_store(kit, c, folder, 4, 16)
    stims = {cn: Stim(at[cn][2]).build() for cn in corners}
    runs = run_cases([lib_case(kit, cn, at[cn][0], at[cn][2], folder, net_t, stims[cn]) for cn in corners],
                     kit, "liberty: serial interface", reuse)
    out = {}
    for cn in corners:
        out[cn] = read_lib(runs[f"lib_{cn}"], stims[cn], at[cn][2])
        out[cn]["cpu_s"] = runs[f"lib_{cn}"].cpu
        out[cn]["reused"] = [n for n in (f"lib_{cn}",) if getattr(runs[n], "reused", False)]
    fine = {}
    for cn in corners:
        coarse = {k: out[cn][name] for k, name in CONSTRAINTS.items()}
        missing = [CONSTRAINTS[k] for k, v in coarse.items() if v is None]
        if missing:
            raise ngspice.SimError(f"liberty {kit_name} {cn}: no limit inside the sweep for {', '.join(missing)}: "
                                   f"see {runs[f'lib_{cn}'].folder}")
        fine[cn] = Stim(at[cn][2], fine_sweeps(coarse), forced=True).build()
    runs = run_cases([lib_case(kit, cn, at[cn][0], at[cn][2], folder, net_t, fine[cn], "_fine") for cn in corners],
                     kit, "liberty: serial interface, fine", reuse)
    for cn in corners:
        r = out[cn]
        # the coarse point that failed (one coarse step nearer than the coarse limit) bounds the
        # fine sweep, which ends one fine step above it
        rf = read_lib(runs[f"lib_{cn}_fine"], fine[cn], at[cn][2],
                      fails_at={name: float(np.round(r[name] - STEP, 15)) for name in CONSTRAINTS.values()})
        for name in CONSTRAINTS.values():
            if rf[name] is None:
                raise ngspice.SimError(f"liberty {kit_name} {cn}: the fine sweep of {name} around the coarse "
                                       f"constraint {r[name]} fails at its farthest point: "
                                       f"see {runs[f'lib_{cn}_fine'].folder}")
            r[f"{name}_coarse"], r[name] = r[name], rf[name]
        # clock to sdout from the fine deck too (its arc edges are the same; the two agree when
        # both decks step alike: the coarse deck's are kept beside them)
        for k in ("clk_out_rise", "clk_out_fall", "out_trans_rise", "out_trans_fall"):
            r[f"{k}_coarse"], r[k] = r[k], rf[k]
        r["fine_captures"] = rf["captures"]
        r["cpu_s"] = None if r["cpu_s"] is None or runs[f"lib_{cn}_fine"].cpu is None else \
            r["cpu_s"] + runs[f"lib_{cn}_fine"].cpu
        r["reused"] += [n for n in (f"lib_{cn}_fine",) if getattr(runs[n], "reused", False)]
        r["leak"] = leakage(kit, cn, at[cn][0], at[cn][2], folder, net)
        r.update(corner=cn, temp=at[cn][0], supply=at[cn][1], vdd=at[cn][2])
        (folder / f"{cn}.json").write_text(json.dumps(r, indent=1))
    return out


def _area(kit_name: str):
    """Area of the laid-out 16 x 16 store, um^2: the size of its committed LEF view
    (views/store_<kit>.lef, `make store-lef`), else the last `make store-layout` results; None
    where the store is not laid out."""
    lef = ROOT / "views" / f"store_{kit_name}.lef"
    if lef.is_file():
        m = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", lef.read_text(), re.M)
        if m:
            return float(m.group(1)) * float(m.group(2))
    p = ROOT / "build" / kit_name / "store_layout" / "results.json"
    try:
        res = json.loads(p.read_text())
        blk = next((b for b in res if b.get("top") == "store_16x16"), None)
        return float(blk["area_um2"]) if blk and "area_um2" in blk else None
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        return None


class NotANumber(ValueError):
    """A figure to be written that is not a finite number (a reading that failed)."""


def _finite(x, what: str) -> float:
    """x as a float; a figure that is not a finite number (nan, inf, None: a reading that
    failed) is refused, never written (OpenSTA takes "nan" as a value)."""
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise NotANumber(f"{what}: {x!r} is not a number") from None
    if not math.isfinite(v):
        raise NotANumber(f"{what}: {x!r} is not a finite number")
    return v


def _n(x, what: str, unit=1.0, fmt="{:.4f}") -> str:
    """x / unit formatted for Liberty, x a finite number (_finite)."""
    return fmt.format(_finite(x, what) / unit)


def write_lib(kit, r: dict, v_ret: float | None = None) -> str:
    """One Liberty library for one corner (units: ns, pF, V, uA, nW).  v_ret: the store's
    retention supply (default: spec/store.toml [design.<kit>]), stated in the header.  Every
    number goes through _n: one that is not finite stops the writer (NotANumber)."""
    cn = r["corner"]
    name = f"cotile_store_{kit.name}_{cn}"
    L = r["leak"]
    vdd = _finite(r["vdd"], "vdd")
    temp = _n(r["temp"], "temperature", fmt="{:g}")
    if v_ret is None:
        from .. import store
        v_ret = store.design_choice(kit.name, store.load_spec())["v_ret"]
    # W = A x V, written in nW
    leak_nw = {pg: _finite(L[k], f"leakage of {pg}") * vdd for pg, k in (("vdd", "vdd"), ("vdd_p", "p"), ("vdd_cell", "cell"))}
    leak_txt = {pg: _n(x * 1e9, f"leakage power of {pg}") for pg, x in leak_nw.items()}
    area = _area(kit.name)
    area_txt = _n(area if area is not None else 0.0, "area", fmt="{:.1f}")
    abits, bits = 4, 16

    def scalar(tag, key):
        return f"      {tag} (scalar) {{ values (\"{_n(r[key], key, unit=1e-9)}\"); }}"

    lines = [
        f"/* {name}: the Cotile 8T trim store (16 words x 16 bits), {kit.name}, corner {cn}, "
        f"{temp} C, {vdd:g} V.",
        f"   Operating point of spec/conditions.toml [liberty]: device corner {cn} ({CORNER_WORDS.get(cn, cn)}), "
        f"{temp} C, supply",
        f"   \"{r['supply']}\" of [supply]: {SUPPLY_WORDS[r['supply']]}.",
        f"   Retention supply of the store: v_ret = {_n(v_ret, 'v_ret', fmt='{:.2f}')} V (spec/store.toml [design.{kit.name}]): in",
        "   retention vdd_cell is held there with vdd_p off; this library is the awake store and",
        "   holds no retention figure (the store datasheet's leak_ret row does).",
        "   Generated by `python -m cotile.views.liberty` from our own ngspice characterisation",
        "   (benches/store_lib.cir.j2 on the store's periphery netlist, kit standard cells by",
        "   reference; leakage from the store's leakage and cell benches).  Every number below was",
        "   measured in that run; see build/<kit>/store/liberty/<corner>.json.",
        f"   Scalar tables: input edges {EDGE * 0.6e12:.0f} ps (20-80 %), sdout load {C_LOAD * 1e15:g} fF.",
        "   Setup/hold: smallest data-to-clock distance with a right capture and clock-to-q push-out",
        f"   <= {int(round((PUSHOUT - 1) * 100))} % ({STEP * 1e12:g} ps sweep, then {FINE * 1e12:g} ps around it); rise/fall name the data",
        "   pin's edge (hold rise: data rising after the clock edge, a 0 held).",
        "   Leakage: awake and idle (inputs low, precharge on), per rail, each cell in the worse of",
        "   its two states for that rail; vdd_p includes the read bitlines' leakage (fed by the",
        "   precharge).  Only the serial interface (sclk, sdin, sdout, rst_n) is characterised;",
        "   the other pins are declared with their direction only. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, pf);",
        "  pulling_resistance_unit : \"1kohm\";",
        "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {temp};",
        f"  nom_voltage : {vdd:g};",
        f"  operating_conditions ({cn}) {{ process : 1; temperature : {temp}; voltage : {vdd:g}; }}",
        f"  default_operating_conditions : {cn};",
        f"  voltage_map (VDD, {vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  cell (store_16x16) {{",
        f"    area : {area_txt};" + ("" if area is not None else "  /* not laid out on this kit */"),
        "    dont_touch : true;",
        "    dont_use : true;",
        "    interface_timing : true;",
        "    pg_pin (vdd) { voltage_name : VDD; pg_type : primary_power; }",
        "    pg_pin (vdd_p) { voltage_name : VDD; pg_type : primary_power; }",
        "    pg_pin (vdd_cell) { voltage_name : VDD; pg_type : primary_power; }",
        "    pg_pin (vss) { voltage_name : VSS; pg_type : primary_ground; }",
        f"    cell_leakage_power : {_n(sum(leak_nw.values()) * 1e9, 'cell_leakage_power')};",
    ]
    for pg, x in leak_txt.items():
        lines.append(f"    leakage_power () {{ related_pg_pin : {pg}; value : {x}; }}")
    lines += [
        "    pin (sclk) {", "      direction : input;", "      clock : true;",
        f"      capacitance : {_n(r['cap_sclk'], 'cap_sclk', unit=1e-12, fmt='{:.6f}')};",
        "      related_power_pin : vdd_p;", "      related_ground_pin : vss;", "    }",
        "    pin (sdin) {", "      direction : input;",
        f"      capacitance : {_n(r['cap_sdin'], 'cap_sdin', unit=1e-12, fmt='{:.6f}')};",
        "      related_power_pin : vdd_p;", "      related_ground_pin : vss;",
        "      timing () {", "        related_pin : \"sclk\";", "        timing_type : setup_rising;",
        scalar("  rise_constraint", "setup_rise"), scalar("  fall_constraint", "setup_fall"), "      }",
        "      timing () {", "        related_pin : \"sclk\";", "        timing_type : hold_rising;",
        scalar("  rise_constraint", "hold_rise"), scalar("  fall_constraint", "hold_fall"), "      }",
        "    }",
        "    pin (sdout) {", "      direction : output;",
        "      related_power_pin : vdd_p;", "      related_ground_pin : vss;",
        "      timing () {", "        related_pin : \"sclk\";", "        timing_type : rising_edge;",
        scalar("  cell_rise", "clk_out_rise"), scalar("  rise_transition", "out_trans_rise"),
        scalar("  cell_fall", "clk_out_fall"), scalar("  fall_transition", "out_trans_fall"),
        "      }", "    }",
        "    pin (rst_n) { direction : input; related_power_pin : vdd_p; related_ground_pin : vss; }",
    ]
    for p in ["we", "re", "pre_n", "le"] + [f"a{k}" for k in range(abits)]:
        lines.append(f"    pin ({p}) {{ direction : input; related_power_pin : vdd_p; related_ground_pin : vss; }}")
    for b in range(bits):
        lines.append(f"    pin (dout{b}) {{ direction : output; related_power_pin : vdd; related_ground_pin : vss; }}")
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def parse_lib(text: str) -> dict:
    """The numbers a test checks, read back from a written library: setup/hold/clock-to-out
    (ns), pin capacitances (pF), leakage (nW)."""
    out = {}
    cell = text[text.index("cell (store_16x16)"):]
    out["cell_leakage_power"] = float(re.search(r"cell_leakage_power : ([-\d.eE+]+);", cell).group(1))
    for pin in ("sclk", "sdin"):
        m = re.search(rf"pin \({pin}\) \{{.*?capacitance : ([-\d.eE+]+);", cell, re.S)
        out[f"cap_{pin}"] = float(m.group(1))
    for tt in ("setup_rising", "hold_rising", "rising_edge"):
        m = re.search(rf"timing_type : {tt};(.*?)\n      \}}", cell, re.S)
        for k, v in re.findall(r"(\w+) \(scalar\) \{ values \(\"([-\d.eE+]+)\"\)", m.group(1)):
            out[f"{tt}.{k}"] = float(v)
    return out


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="cotile.views.liberty", description=__doc__)
    p.add_argument("--kit", default="sky130")
    p.add_argument("--corners", default=None, help="default: every point of spec/conditions.toml [liberty]")
    p.add_argument("--reuse", action="store_true",
                   help="read a serial-interface deck already run with the same deck and stimulus instead of running it")
    p.add_argument("--rewrite", action="store_true",
                   help="rewrite the libraries from the last characterisation (build/<kit>/store/liberty/*.json)")
    a = p.parse_args(argv)
    if unknown_kit("cotile.views.liberty", a.kit):
        return 2
    kit = get_kit(a.kit)
    corners = tuple(a.corners.split(",")) if a.corners else tuple(points())
    if a.rewrite:
        from .. import store
        res = {cn: json.loads((store.store_dir(kit.name) / "liberty" / f"{cn}.json").read_text())
               for cn in corners}
    else:
        res = characterise(a.kit, corners, reuse=a.reuse)
    # every library written only once all are: a figure that is not a finite number stops the
    # writer with one line and leaves every committed library as it was
    texts = {}
    for cn, r in res.items():
        try:
            texts[cn] = write_lib(kit, r)
        except NotANumber as e:
            print(f"cotile.views.liberty: {kit.name} {cn}: {e}; no library written", file=sys.stderr)
            return 1
    for cn, r in res.items():
        path = lib_path(kit.name, cn)
        path.write_text(texts[cn])
        L = r["leak"]
        print(f"{kit.name} {cn} ({r['temp']:g} C, {r['vdd']} V): setup r/f {r['setup_rise']} / {r['setup_fall']}, "
              f"hold r/f {r['hold_rise']} / {r['hold_fall']}, clk->sdout r/f {r['clk_out_rise']} / {r['clk_out_fall']}, "
              f"C sclk {r['cap_sclk'] * 1e15:.2f} fF, sdin {r['cap_sdin'] * 1e15:.2f} fF, leak vdd / vdd_p / vdd_cell "
              f"{L['vdd'] * 1e9:.3f} / {L['p'] * 1e9:.3f} / {L['cell'] * 1e9:.3f} nA -> {path}")
        if r["wrong_far"]:
            print(f"  WARNING: {len(r['wrong_far'])} wrong captures far from the edge", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
