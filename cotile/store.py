"""The 8T trim store flow: cell sizing sweep, cell benches, array benches, spec check.

    python -m cotile.store --kit sky130 [--long] [--size]

writes build/<kit>/store/results.json and datasheets/<kit>/store.md.  Short form (CI):
the chosen cell over corners and -15/27/55 C, a fixed-seed Monte Carlo, a trimmed array
(4 words x 16 bits) pattern test at the retention supply, leakage of the whole store, the
serial loader.  --long: the full 16 x 16 array and more Monte Carlo samples.  --size:
re-run the cell sizing sweep (every candidate, every corner and temperature).  Corners,
temperatures, seeds, sample counts and supplies of each form: spec/conditions.toml [store].
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import conditions, unmet
from .spec import finite, meets
from .analysis import sram
from .blocks.sram_cell import render_cell
from .kits import get_kit, KitError, unknown_kit
from .sim import benches, ngspice

ROOT = Path(__file__).resolve().parents[1]


def say(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def store_dir(kit_name: str) -> Path:
    return ROOT / "build" / kit_name / "store"


def store_conditions() -> dict:
    """spec/conditions.toml [store]: corners, temperatures, sweeps, seeds, fault and control points."""
    return conditions.section("store")


def corners(kit) -> list[str]:
    """The corners of the cell bench and the sizing sweep (spec/conditions.toml [store] corners)."""
    cs = list(store_conditions()["corners"])
    unknown = [c for c in cs if c not in kit.corners]
    if unknown:
        raise conditions.ConditionsError(f"spec/conditions.toml [store] names corners {unknown} that {kit.name}'s models lack")
    return cs


def temps() -> tuple:
    """The cell bench's temperatures (spec/conditions.toml [store] temps: -15, 27, 55 C)."""
    return tuple(store_conditions()["temps"])


def control_supply() -> float:
    """The control hold supply (V), below every DRV: a hold there must lose data."""
    return store_conditions()["control_supply"]


def drv_grid() -> dict:
    """The DRV sweep over corners (spec/conditions.toml [store] drv_sweep: 50 mV steps)."""
    return dict(store_conditions()["drv_sweep"])


def mc_grid() -> dict:
    """The Monte Carlo's supply grid (spec/conditions.toml [store] mc_sweep: 10 mV up to 0.6 V;
    every DRV seen lies below 0.5 V)."""
    return dict(store_conditions()["mc_sweep"])


def drv_supplies(kit, sweep: dict | None = None, vdd: float | None = None) -> list[float]:
    """The DRV sweep: start .. stop in step (0.1 .. 0.8 V in 50 mV over corners; 10 mV for the
    Monte Carlo, whose spread is what it measures), then the nominal supply.  The retention
    supplies of the spec (multiples of 50 mV) lie on both grids.  It starts at 0.1 V: below it
    the butterfly sweeps converge slowly (sg13g2 27 C: 48 of 58 s went to 0.05 and 0.075 V),
    and a DRV at the bottom of the sweep is reported as 0.1 V (conservative).  vdd: the top
    supply in place of the nominal one (the Liberty views at the supply edges)."""
    g = sweep or drv_grid()
    start, stop, step = g["start"], g["stop"], g["step"]
    n = int(round((stop - start) / step))
    return [round(start + k * step, 4) for k in range(n + 1)] + [kit.vdd_nom if vdd is None else vdd]


def models(kit, corner: str, mc: bool = False, cells: bool = True) -> list[str]:
    """The kit's model lines (the store has no resistor: the library as shipped);
    cells=False drops the standard-cell include (the cell benches need none; it saves the
    seconds the kit's whole cell library takes to parse)."""
    lines = kit.model_lines(corner, mc=mc, tc_mode="model") + kit.thick_model_lines(corner, mc=mc)
    if not cells:
        lines = [ln for ln in lines if str(kit.stdcell_path()) not in ln]
    return lines


# ----------------------------------------------------------------------------- cell benches
# The butterfly's input is swept 0..v in v/BUTTERFLY_STEPS at each array supply v.  A hold SNM
# below one such step is not resolved: the lobe lies between two samples and its size is the
# linear interpolation's, not the cell's.  So a supply counts as holding only where the SNM
# exceeds one step (snm_floor).  Measured against a transient hold (nominal devices, 1 x 2 array,
# every cell holding 0 and 1 for 200 ms, 2026-12-17): every supply whose SNM exceeded one step
# kept its bits (the least: sky130 ss 27 C, 0.275 V, 5.1 mV against a 3.4 mV step), and every
# one below lost them (sky130 tt 27 C, 0.25 V, 0.04 mV; tt 55 C, 0.225 V, 0.8 mV; sg13g2 tt
# 55 C, 0.2 V, 2.1 mV against 2.5 mV; snfp -15 C, 0.225 V, 0.1 mV): docs/store.md, "Retention
# supply".
BUTTERFLY_STEPS = 80


def snm_floor(supplies) -> list[float]:
    """The hold SNM each supply must exceed to count as holding: one input step of the butterfly."""
    return [v / BUTTERFLY_STEPS for v in supplies]


def cell_cases(kit, c: sram.CellSize, folder: Path, corners, temps=None, seeds=(0,), mc=False, sweep=None,
               vdd: float | None = None):
    """(name, folder, deck) of the cell bench: one deck per corner (and seed), every temperature
    (default: the store's temperatures), supplies on `sweep` (default: the DRV sweep) up to `vdd`
    (default: the nominal supply)."""
    temps = globals()["temps"]() if temps is None else temps
    sweep = sweep or drv_grid()
    folder.mkdir(parents=True, exist_ok=True)
    net = folder / f"cell_{c.name}.sp"
    net.write_text(render_cell(kit, c))
    cases = []
    for corner in corners:
        for seed in seeds:
            name = f"{c.name}_{corner}" + (f"_s{seed}" if mc else "")
            lines = models(kit, corner, mc=mc, cells=False)
            # the Monte Carlo needs the butterfly only; corners need both parts
            for part in (("butterfly",) if mc else ("butterfly", "leak")):
                deck = benches.render("store_cell", kit=kit, temps=list(temps), corner=corner, seed=seed if mc else 0,
                                      models=lines, cell_netlist=net, supplies=drv_supplies(kit, sweep, vdd),
                                      step=sweep["step"], part=part, butterfly_steps=BUTTERFLY_STEPS)
                if mc:
                    # fixed seed: setseed then mc_source redraws every agauss (seeds start at 1)
                    deck = deck.replace(".control\n", f".control\nsetseed {seed}\nmc_source\n", 1)
                cases.append((f"{name}:{part}", folder / name / part, deck))
    return cases


def cell_leak_worse(at, supplies, rails: bool = True) -> dict:
    """A cell holds either state, so each leakage figure is the worse (larger) of the two, per
    supply: leak (awake: array supply + read bitline at the supply), leak_ret (retention: array
    supply, read bitline at 0 V) and, per rail, rail[v] = dict(cell: the array supply's part,
    rbl: the read bitline's, which the precharge (vdd_p) feeds in the store).  at(column, v):
    the cell bench's reading (columns <name>1 / <name>0: the cell holding 1 / 0)."""
    def w(name, v):
        # nan if either state is not a number (max() drops a nan in second place)
        a, b = at(f"{name}1", v), at(f"{name}0", v)
        return max(a, b) if math.isfinite(a) and math.isfinite(b) else math.nan
    out = dict(leak={v: w("leak", v) for v in supplies}, leak_ret={v: w("leakr", v) for v in supplies})
    if rails:
        out["rail"] = {v: dict(cell=w("lc", v), rbl=w("lb", v)) for v in supplies}
    return out


def read_cell(runs: dict, name: str, kit, temp: float, sweep: dict | None = None, vdd: float | None = None) -> dict:
    """Hold SNM per supply, DRV, leakage per state at each supply, at one temperature.
    runs: the run_many result; name: the case name without its ':part'; vdd: the top supply
    the cases were planned with (cell_cases; default nominal), the one the *_nom entries read.
    The Monte Carlo has no leakage part: its leakage entries are empty."""
    for part in ("butterfly", "leak"):
        r = runs.get(f"{name}:{part}")
        if r is not None and not r.ok:
            raise ngspice.SimError(f"{kit.name}: cell bench {r.name} failed, see {r.folder}/ngspice.log")
    run = runs[f"{name}:butterfly"]
    sup = drv_supplies(kit, sweep, vdd)
    top = sup[-1]
    tk = f"{temp:g}"
    snm = []
    for i, _ in enumerate(sup):
        t = run.table(f"vtc_{tk}_{i}.txt")
        x = next(v for k, v in t.items() if not k.startswith("v("))
        snm.append(sram.hold_snm(x, t["v(outa)"], t["v(outb)"]))
    # the DRV: the lowest swept supply shown to hold (sram.drv); drv_fails_at the one below it
    # (None: every swept supply held, the DRV is at most the bottom of the sweep)
    d = sram.drv(sup, snm, floor=snm_floor(sup))
    if f"{name}:leak" not in runs:
        return dict(supplies=sup, snm=snm, drv=d.v, drv_fails_at=d.fails_at, snm_drv=snm[sup.index(d.v)],
                    snm_nom=snm[-1])
    lt = runs[f"{name}:leak"].table(f"leak_{tk}.txt")
    vs = np.asarray(next(v for k, v in lt.items() if not (k.startswith("v(") or k.startswith("leak"))), dtype=float)
    order = np.argsort(vs)
    span = (float(vs.min()), float(vs.max())) if len(vs) and np.all(np.isfinite(vs)) else (math.inf, -math.inf)

    def at(col, v):
        # np.interp holds the end point past the sweep: a supply the leakage sweep did not reach
        # (a sweep cut short) reads nan, as does a point next to a nan of the column
        if not span[0] - 1e-6 <= v <= span[1] + 1e-6:
            return math.nan
        return float(np.interp(v, vs[order], np.asarray(lt[col], dtype=float)[order]))
    worse = cell_leak_worse(at, sup, rails="lc1" in lt)
    leak, leak_ret, rail = worse["leak"], worse["leak_ret"], worse.get("rail", {})
    # the leakage figures count only if both cells really held their states there
    held = {v: at("v(x1.q)", v) > 0.5 * v > at("v(x0.q)", v) and at("v(x1r.q)", v) > 0.5 * v > at("v(x0r.q)", v)
            for v in sup}
    return dict(supplies=sup, snm=snm, drv=d.v, drv_fails_at=d.fails_at, snm_drv=snm[sup.index(d.v)],
                snm_nom=snm[-1], leak=leak, leak_ret=leak_ret, held=held, leak_nom=leak[top], states_ok=held[top],
                leak_rail=rail.get(top))


def size_sweep(kit_name: str) -> dict:
    """Every candidate at every corner and temperature: the data the cell choice rests on."""
    kit = get_kit(kit_name)
    folder = store_dir(kit_name) / "size"
    points = corner_points(kit)
    cands = sram.cell_candidates(kit.lmin, kit.wmin, kit.thick)
    cases = []
    for c in cands:
        cases += cell_cases(kit, c, folder, corners(kit))
    runs = ngspice.run_many(cases, kit, "cell sizing sweep")
    out = {}
    for c in cands:
        rows = {}
        for corner, temp in points:
            r = read_cell(runs, f"{c.name}_{corner}", kit, temp)
            rows[f"{corner}@{temp:g}"] = dict(drv=r["drv"], drv_fails_at=r["drv_fails_at"], snm_nom=r["snm_nom"],
                                              snm_drv=r["snm_drv"], leak_nom=r["leak_nom"],
                                              states_ok=r["states_ok"],
                                              leak_ret={f"{v:g}": x for v, x in r["leak_ret"].items()})
        out[c.name] = dict(size=c.as_dict(), area_proxy=c.area_proxy(), points=rows, **candidate_worst(rows))
    return out


def candidate_worst(points: dict) -> dict:
    """A sizing candidate's worst figures over its corner points (key -> size_sweep row): the
    greatest DRV, the greatest leakage per cell at VDD, the least hold SNM at VDD; each None
    where a point's figure is not a number (worst_of: max/min would drop it by its place)."""
    def worst(col, greatest, valid=finite):
        return worst_of([(v[col], k) for k, v in points.items()], greatest=greatest, valid=valid)[0]
    return dict(worst_drv=worst("drv", True), worst_leak=worst("leak_nom", True, _positive),
                min_snm_nom=worst("snm_nom", False))


def candidate_leak_ret(points: dict, v_r: float):
    """A sizing candidate's greatest retention leakage per cell over its corner points, at the
    swept supply nearest the retention supply v_r; None where a point's is not a positive number."""
    key = min(points[next(iter(points))]["leak_ret"], key=lambda v: abs(float(v) - v_r))
    return worst_of([(p["leak_ret"][key], k) for k, p in points.items()], greatest=True, valid=_positive)[0]


# ----------------------------------------------------------------------------- spec
SPEC = ROOT / "spec" / "store.toml"


def load_spec(path: Path = SPEC) -> dict:
    import tomllib
    return tomllib.loads(path.read_text())


def design_choice(kit_name: str, spec: dict) -> dict:
    """The frozen design of the store for a kit: cell candidate and retention supply."""
    d = spec["design"][kit_name]
    return dict(cell=d["cell"], v_ret=float(d["v_ret"]))


# ----------------------------------------------------------------------------- netlists
def write_store(kit, c, folder: Path, words: int, bits: int) -> Path:
    from .blocks.sram_array import render_store
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"store_{words}x{bits}.sp"
    path.write_text(render_store(kit, c, words, bits))
    return path


def plant_open_rwl(net: Path, folder: Path, words: int) -> Path:
    """The planted fault's netlist: a copy of the store netlist `net` in `folder`, patched by
    fault_patches.OPEN_RWL (the read wordline open in cell (words - 1, OPEN_RWL_BIT))."""
    from .fault_patches import OPEN_RWL, OPEN_RWL_BIT
    return OPEN_RWL.apply_file(net, folder / f"{net.stem}_{OPEN_RWL.name}.sp", row=words - 1, bit=OPEN_RWL_BIT)


# ----------------------------------------------------------------------------- transients
# Time at the retention supply: 20 ms.  Measured (sky130, array with the kit's mismatch, tt
# 27 C, checkerboard + inverse, 64 bits): held at 0.05 V (below every DRV) for 200 us a cell
# keeps most of its differential (6 of 64 bits lost; the nominal cell none: its residual
# regenerates the old state on wake), 2 ms decays it completely (32 of 64 lost: every cell
# wakes in its preferred state), 20 ms also at ss/-15 C and on sg13g2.  The hold costs few
# time points (nothing moves), so the long hold is nearly free.  docs/store.md, "Retention".
T_HOLD = 20e-3
# Time at the hold supply in the retention bench (cotile/store_retention.py): 200 ms.  The
# hold must be long against the time a cell that is no longer bistable needs to forget, or a
# bench at v_ret cannot fail.  Thin-oxide cells need ~2 ms (above); the thick-oxide cell of
# sg13g2 keeps its charge far longer: its nodes leak through hv devices (< 1 fA off) and the
# supply's fall couples the low node ~0.2 V below ground, so at the control supply (0.05 V,
# seed 1, 64 bits) it lost at snfp -15 C 4 bits in 20 ms, 32 in 200 ms and 1 s; at tt -15 C 26
# in 200 ms; at tt 27 and 55 C 32 in 20 ms (2026-12-16).  The retention deck's step follows
# the hold (max step hold / 50), so 200 ms costs about as many points as 20 ms (+10-20 %).
T_HOLD_RET = 0.2
# Store transients at trtol=1 (default 7): measured, the schematic checker-inverse deck (tt,
# 4 x 8) read 0x51 for 0x55 in word 3 because the loader's stage 2 captured wrong (sq read
# 0x51 at the write); the same deck at trtol=1 captured 0x55 and read every word right.
# The flip-flops' internal nodes are integrated too loosely at trtol 7 even at 1 ns steps.
TRAN_OPTIONS = ("option trtol=1",)
# Max step 20 us (the hold: ~1000 points); numdgt 12 in the deck (at 5 digits the time column
# of a 40 ms run has a 1 us grain, coarser than a read).  Where the loader, a write
# or a read is active, the step guide of the stimulus (store_stim.T_GUIDE) keeps the step at
# 1 ns: without it one flip-flop captured wrong at ss/-15 C (the warning).  Every deck
# also reads the loader's stages after each word and every word back.
T_MAX = "20u"
# the ci form's pattern and fault decks: max step T_HOLD / 50 (400 us: ~50 points per hold
# instead of ~1000).  In these decks the devices are nominal and the hold is at v_ret, where
# nothing moves; the ramps and every active phase keep their 1 ns step guide.  Measured
# (sky130, checkerboard + inverse, 4 x 8, tt 27 C): the same 8 words read back at 20 us and at
# 400 us, 321 and 287 CPU-s.  (The short form keeps 20 us: its control deck's decay at 0.05 V
# was measured with it.)
T_MAX_CI = "400u"


def pattern_case(kit, name, folder, netlist, words, bits, corner, temp, rounds, v_hold, min_shift=False,
                 t_max=None):
    """A write / retention / read deck over `rounds` (lists of words); returns (case, stim).
    min_shift: each word is shifted into the loader with only the clocks it needs from the
    loader's present content (the ci form; the loader is still read after every word).
    v_hold None: no retention between the writes and the reads (the supplies stay at nominal;
    the ci form's planted fault, a read-port fault that a hold cannot reveal)."""
    from .sim.store_stim import Stim
    abits = sram.check_organisation(words, bits)
    st = Stim(vdd=kit.vdd_nom, abits=abits, bits=bits)
    for rnd in rounds:
        # a round: one value per word from word 0, or {word: value} for some words only
        items = list(rnd.items()) if isinstance(rnd, dict) else list(enumerate(rnd))
        for w, v in items:
            st.write(w, v, min_shift=min_shift)
        if v_hold is not None:
            st.retention(v_hold, T_HOLD)
        for w, v in items:
            st.read(w, v)
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stim.sp").write_text(st.spice())
    title = (f"write / retention at {v_hold:g} V / read" if v_hold is not None else "write / read (no retention hold)")
    deck = benches.render("store_array", title=f"{title}, {len(rounds)} rounds",
                          store=f"store_{words}x{bits}", temp=temp, corner=corner, vdd=kit.vdd_nom, v_ret=v_hold,
                          probe="dout", models=models(kit, corner), netlist=netlist, abits=abits, bits=bits, words=words,
                          t_stop=st.t + 5e-9, t_max=t_max or T_MAX,
                          options="\n".join(tuple(kit.store_tran_options) + TRAN_OPTIONS))
    return (name, folder, deck), st


def loader_case(kit, name, folder, netlist, words, bits, corner, temp, vdd, words_in):
    """Shift words into the loader at supply vdd; Python reads the stages after each word."""
    from .sim.store_stim import Stim
    abits = sram.check_organisation(words, bits)
    st = Stim(vdd=vdd, abits=abits, bits=bits)
    for v in words_in:
        st.shift_word(v)
        st.t += 5e-9
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stim.sp").write_text(st.spice())
    deck = benches.render("store_array", title=f"serial loader at {vdd:g} V", store=f"store_{words}x{bits}",
                          temp=temp, corner=corner, vdd=vdd, v_ret=None, probe="loader",
                          models=models(kit, corner), netlist=netlist, abits=abits, bits=bits, words=words,
                          t_stop=st.t + 5e-9, t_max=T_MAX,
                          options="\n".join(tuple(kit.store_tran_options) + TRAN_OPTIONS))
    return (name, folder, deck), st


def _sample(table: dict, col: str, t: float) -> float:
    return float(np.interp(t, table["time"], table[col]))


def unreadable(t: dict, st, cols: list[str], samples: list) -> str | None:
    """Why a store transient's wave cannot be read at its samples (None: it can).  np.interp
    holds the last point past a wave's end, and nan > VDD/2 reads as a 0 bit; so a wave that
    stops before the stimulus's end (st.t; the deck runs 5 ns beyond it), a read column that is
    absent or holds a value that is not a finite number, or no sample planned at all, reads
    nothing (as store_retention.read_retention and top.evaluate_store)."""
    if not samples:
        return "no sample planned in the stimulus"
    gone = [c for c in cols if c not in t]
    if gone:
        return f"the wave has no column {', '.join(gone[:4])}"
    end = float(t["time"][-1]) if len(t["time"]) else -math.inf
    if not end >= st.t:
        return f"the wave ends at {end * 1e6:.4g} us, before the stimulus's end {st.t * 1e6:.4g} us"
    bad = [c for c in cols + ["time"] if not np.all(np.isfinite(np.asarray(t[c], dtype=float)))]
    if bad:
        return f"levels not finite in {', '.join(bad[:4])}"
    return None


def read_pattern(run, st, bits: int, vdd: float) -> dict:
    """Bit errors of every read against what was written; ok False and errors None where the run
    failed or its wave cannot be read at every read (unreadable)."""
    if not run.ok:
        return dict(ok=False, errors=None, reads=[], note=f"simulation failed: {run.folder}/ngspice.log")
    t = run.table()
    why = unreadable(t, st, [f"v(dout{b})" for b in range(bits)], st.reads)
    if why:
        return dict(ok=False, errors=None, reads=[], note=f"{why}: {run.folder}/ngspice.log")
    reads, errors = [], 0
    for ts, w, expect in st.reads:
        got = sum(1 << b for b in range(bits) if _sample(t, f"v(dout{b})", ts) > vdd / 2)
        bad = bin(got ^ expect).count("1")
        errors += bad
        reads.append(dict(word=w, expect=f"0x{expect:0{(bits + 3) // 4}x}", got=f"0x{got:0{(bits + 3) // 4}x}", errors=bad))
    return dict(ok=True, errors=errors, reads=reads)


def read_loader(run, st, bits: int, vdd: float) -> dict:
    """Bit errors of the loader's stages after every word shifted in; ok False and errors None
    where the run failed or its wave cannot be read at every load (unreadable)."""
    if not run.ok:
        return dict(ok=False, errors=None, loads=[], note=f"simulation failed: {run.folder}/ngspice.log")
    t = run.table()
    col = "v(xstore.sq{})" if "v(xstore.sq0)" in t else "v(xstore.xperiph.sq{})"
    why = unreadable(t, st, [col.format(b) for b in range(bits)], st.loads)
    if why:
        return dict(ok=False, errors=None, loads=[], note=f"{why}: {run.folder}/ngspice.log")
    loads, errors = [], 0
    for ts, expect in st.loads:
        got = sum(1 << b for b in range(bits) if _sample(t, col.format(b), ts) > vdd / 2)
        bad = bin(got ^ expect).count("1")
        errors += bad
        loads.append(dict(expect=f"0x{expect:0{(bits + 3) // 4}x}", got=f"0x{got:0{(bits + 3) // 4}x}", errors=bad))
    return dict(ok=True, errors=errors, loads=loads)


# ----------------------------------------------------------------------------- leakage
def leak_case(kit, name, folder, netlist, words, bits, corner, points, vdd: float | None = None):
    """points: [(temp, (modes...))] with modes 'awake' and/or 'ret'; vdd: default nominal."""
    abits = sram.check_organisation(words, bits)
    deck = benches.render("store_leak", store=f"store_{words}x{bits}", corner=corner,
                          temps=[t for t, _ in points], points=points, vdd=kit.vdd_nom if vdd is None else vdd,
                          models=models(kit, corner), netlist=netlist, abits=abits, bits=bits, words=words,
                          options="* no transient options here: a leakage figure takes no shunt")
    return (name, folder / name, deck)


def read_leak(run, points, cells: dict, corner: str, n_cells: int) -> dict:
    """Periphery (this run) + array (cell bench x cell count) per temperature and mode."""
    if not run.ok:
        return dict(ok=False, note=f"simulation failed: {run.folder}/ngspice.log")
    R, out = run.results, {}
    for t, modes in points:
        k = f"{t:g}"
        cell = cells[f"{corner}@{k}"]
        row = {}
        for mode in modes:
            per_cell = cell["leak_nom"] if mode == "awake" else cell["leak_ret"]
            parts = dict(vdd=R[f"{mode}_vdd@{k}"], p=R[f"{mode}_p@{k}"], cell=n_cells * per_cell)
            # a periphery current above 1 uA is no leakage: a latch sat on its metastable
            # point (crowbar); the figure is flagged instead of passing or failing quietly
            sane = parts["vdd"] + parts["p"] < 1e-6
            row[mode] = dict(total=sum(parts.values()), **parts, held=bool(cell["held"] and sane))
        out[k] = row
    return dict(ok=True, temps=out)


# ----------------------------------------------------------------------------- the flow
def corner_points(kit):
    return [(c, t) for c in corners(kit) for t in temps()]


def _point(p: dict, worst: tuple | None) -> tuple:
    """(corner, temperature) of a point of spec/conditions.toml; "worst": the worst-DRV point."""
    corner = worst[0] if p["corner"] == "worst" else p["corner"]
    temp = worst[1] if p["temp"] == "worst" else p["temp"]
    return corner, temp


def mc_seeds(form: str) -> list[int]:
    """Fixed mismatch seeds of the cell Monte Carlo: mc_seed0 onwards, mc_samples of them."""
    s0 = store_conditions()["mc_seed0"]
    return list(range(s0, s0 + conditions.form("store", form)["mc_samples"]))


def retention_points(form: str, worst: tuple) -> list[tuple]:
    """(corner, temperature, seed) of the retention decks (duplicates dropped, first kept)."""
    pts = [(*_point(p, worst), s) for p in conditions.form("store", form)["retention"] for s in p["seeds"]]
    return list(dict.fromkeys(pts))


def leak_points(form: str) -> dict:
    """corner -> [(temperature, modes)] of the whole-store leakage decks."""
    f = conditions.form("store", form)
    return {cn: [(t, ("awake", "ret")) for t in f["leak_temps"]] for cn in f["leak_corners"]}


def loader_points(kit, form: str) -> list[tuple]:
    """(corner, temperature, VDD) of the dedicated loader decks (long form: the supply edges)."""
    return [(p["corner"], p["temp"], conditions.volts(kit.name, p["supply"]))
            for p in conditions.form("store", form)["loader"]]


def pattern_points(form: str, worst: tuple) -> list[tuple]:
    """(pattern group, corner, temperature) of the pattern decks."""
    return [(p["group"], *_point(p, worst)) for p in conditions.form("store", form)["patterns"]]


def fault_point() -> tuple:
    """(corner, temperature) of the planted fault (an opened read wordline)."""
    return _point(store_conditions()["fault"], None)


def control_point() -> tuple:
    """(corner, temperature) of the pattern deck held at the control supply."""
    return _point(store_conditions()["control"], None)


FORMS = ("ci", "short", "long")


def run_flow(kit_name: str, long: bool = False, build: Path | None = None, form: str | None = None) -> dict:
    """One form of every store bench for one kit; writes results.json.

    ci (`make test`; measured 2026-12-17 on a quiet machine sky130 4.5, sg13g2 10.1 ngspice
    CPU-minutes, before the planted fault's deck lost its hold, which took 24-33 % off that deck:
    docs/store.md, "Benches and their cost"): the cell over corners and
    temperatures, the 8-seed Monte Carlo, the leakage of the 16 x 16 store at ff/55 C, one
    retention deck (mismatch seed 1 at the worst-DRV point, v_ret and the control supply), one
    pattern deck on the 4 x 8 store at the worst-DRV corner and temperature (the shift pattern
    and its inverse: every cell 0 and 1, every word and column distinct, words one loader
    clock apart), the planted fault (the faulty word written and read back with no hold: a
    read-port open loses the read, not the data).  short (`make store`): + retention seeds 2-3 and tt 27 C, three
    pattern decks at tt 27 C / worst DRV / ff 55 C with all-0/1, checkerboard and inverse,
    walking one, the full all-1 fault round and the pattern deck's own control.  long
    (`make store-long`): 16 x 16 pattern array, 30 Monte Carlo seeds, every leakage corner,
    loader decks at the supply edges, retention seeds 1-10 on 16 x 16."""
    form = form or ("long" if long else "short")
    if form not in FORMS:
        raise sram.StoreError(f"store form {form!r}: use one of {', '.join(FORMS)}")
    long = form == "long"
    t0 = time.time()
    kit = get_kit(kit_name)
    spec = load_spec()
    choice = design_choice(kit_name, spec)
    c = sram.candidate(choice["cell"], kit.lmin, kit.wmin, kit.thick)
    v_ret = choice["v_ret"]
    folder = build or store_dir(kit_name)
    folder.mkdir(parents=True, exist_ok=True)
    words_p, bits_p = (16, 16) if long else (4, 8)          # pattern-test array
    say(f"[{kit.name}] store: cell {c.name}, retention supply {v_ret} V, pattern array {words_p} x {bits_p}"
        f" ({form} form)")
    net_full = write_store(kit, c, folder, 16, 16)
    net_pat = net_full if (words_p, bits_p) == (16, 16) else write_store(kit, c, folder, words_p, bits_p)
    net_planted = plant_open_rwl(net_pat, folder / "faults", words_p)

    # 1. the cell over corners and temperatures
    runs = ngspice.run_many(cell_cases(kit, c, folder / "cell", corners(kit)), kit, "cell corners")
    cells = {}
    for corner, temp in corner_points(kit):
        r = read_cell(runs, f"{c.name}_{corner}", kit, temp)
        cells[f"{corner}@{temp:g}"] = dict(drv=r["drv"], drv_fails_at=r["drv_fails_at"], snm_nom=r["snm_nom"],
                                           snm_drv=r["snm_drv"], leak_nom=r["leak_nom"],
                                           leak_ret=r["leak_ret"].get(v_ret, _interp_leak(r["leak_ret"], v_ret)),
                                           held=bool(r["states_ok"] and r["held"].get(v_ret, False)))
    worst_key = worst_drv_key(cells)
    w_corner, w_temp = worst_key.split("@")[0], float(worst_key.split("@")[1])

    # 1b. the stated DRVs held in a transient (nominal devices): a DRV the datasheet states must
    #     be a supply at which the cell keeps both states (drv_hold_flow)
    dhold = drv_hold_flow(kit, c, folder / "drv_hold", drv_hold_points(form, cells, worst_key))

    # 2. fixed-seed Monte Carlo at the worst-DRV corner and temperature (mismatch sections)
    seeds = mc_seeds(form)
    mc_runs = ngspice.run_many(cell_cases(kit, c, folder / "mc", [w_corner], temps=[w_temp],
                                          seeds=seeds, mc=True, sweep=mc_grid()), kit,
                               f"Monte Carlo {w_corner} {w_temp:g} C")
    mc = []
    for seed in seeds:
        r = read_cell(mc_runs, f"{c.name}_{w_corner}_s{seed}", kit, w_temp, sweep=mc_grid())
        mc.append(dict(seed=seed, drv=r["drv"], drv_fails_at=r["drv_fails_at"], snm_drv=r["snm_drv"],
                       snm_nom=r["snm_nom"]))

    # 2b. retention bench (cotile/store_retention.py): the array alone with the kit's mismatch,
    #     every cell written 0 and 1, held T_HOLD_RET at v_ret and at the control supply; fixed seeds at
    #     the worst-DRV corner and temperature, and one at tt 27 C
    ret = retention_flow(kit, c, folder / "retention", v_ret, (w_corner, w_temp), form=form)

    # 3. leakage of the whole 16 x 16 store: periphery simulated here, array = 256 x the cell
    #    bench's worst state at the same corner and temperature.  The op of the periphery is
    #    slow (~40 s per point), so the short form runs the corners at 55 C (the spec point);
    #    the long form every corner at -15/27/55 C.
    lpoints = leak_points(form)
    net_periph = net_full
    lruns = ngspice.run_many([leak_case(kit, f"leak_{cn}", folder / "leak", net_periph, 16, 16, cn, pts)
                              for cn, pts in lpoints.items()], kit, "store leakage")
    leak = {cn: read_leak(lruns[f"leak_{cn}"], pts, cells, cn, 256) for cn, pts in lpoints.items()}

    # 4. serial loader; 5. pattern test; planted fault.  Every pattern deck also records the
    #    loader's stages after each word shifted in (the writes go through it), so the short
    #    form checks the loader at the pattern decks' corners (nominal supply); the long form
    #    adds dedicated loader decks at the supply edges.
    from .sim.store_stim import patterns
    cases, stims = [], {}
    lpts = loader_points(kit, form)
    if lpts:
        net_loader = write_store(kit, c, folder, 4, 16)
        for cn, t, v in lpts:
            name = f"loader_{cn}_{t:g}C_{v:g}V"
            case, st = loader_case(kit, name, folder / "loader", net_loader, 4, 16, cn, t, v, [0xA5C3, 0x5A3C])
            cases.append(case)
            stims[name] = ("loader", st, 16, v)
    pats = patterns(words_p, bits_p)
    # the pattern decks' groups (each deck's rounds) and where each runs (pattern_points):
    # ci, one deck: the loader, writes, the retention at v_ret and the reads at the corner and
    # temperature where the retention margin is thinnest; short, two rounds per deck (the kit
    # library's parse, ~35 s on sky130, is paid once per deck), each deck at another corner:
    # typical, the worst-DRV corner and temperature, and ff at 55 C (the leakiest); long, every
    # pattern at typical and at the worst-DRV point
    rounds_of = {"shift": [pats["shift"][0], pats["shift_inv"][0]],
                 "solid_checker": [pats[p][0] for p in ("all0", "all1", "checker", "checker_inv")],
                 "solid": [pats["all0"][0], pats["all1"][0]],
                 "checker": [pats["checker"][0], pats["checker_inv"][0]],
                 "walking1": pats["walking1"]}
    groups = pattern_points(form, (w_corner, w_temp))
    for g, cn, t in groups:
        name = f"pattern_{g}_{cn}_{t:g}C"
        case, st = pattern_case(kit, name, folder / "pattern", net_pat, words_p, bits_p, cn, t, rounds_of[g], v_ret,
                                min_shift=form == "ci", t_max=T_MAX_CI if form == "ci" else None)
        cases.append(case)
        stims[name] = ("pattern", st, bits_p, kit.vdd_nom)
    # planted fault (a patched copy of the pattern netlist): one cell's read wordline open; the
    # all-1 round must see it.  The ci form (spec/conditions.toml fault_hold = false) runs only
    # what catches it: the faulty cell's word written with a 1 in the faulty bit and in every bit
    # below it (from the loader's reset, the fewest clocks that put a 1 there: OPEN_RWL_BIT + 1)
    # and read back at once.  An opened read wordline loses the read, not the data, so a hold at
    # v_ret in between adds no way to catch it; the pattern deck holds the fault-free store at
    # v_ret, and the short and long forms hold the faulty one too.
    from .fault_patches import OPEN_RWL_BIT
    name = "planted_open_rwl"
    hold = conditions.form("store", form)["fault_hold"]
    planted_round = pats["all1"][0] if hold else {words_p - 1: (1 << (OPEN_RWL_BIT + 1)) - 1}
    case, st = pattern_case(kit, name, folder / "faults", net_planted, words_p, bits_p, *fault_point(),
                            [planted_round], v_ret if hold else None, t_max=T_MAX_CI if form == "ci" else None)
    cases.append(case)
    stims[name] = ("pattern", st, bits_p, kit.vdd_nom)
    # control: the same pattern deck with the hold at the control supply (below every DRV) must lose
    # data (the long hold lets the cells decay to their single equilibrium); the retention
    # bench's control (with mismatch) is the other half, see retention_flow.  Not in the ci
    # form: there the retention deck's control (same hold supply, mismatch) stands for it.
    if conditions.form("store", form)["pattern_control"]:
        name = "control_collapse"
        case, st = pattern_case(kit, name, folder / "faults", net_pat, words_p, bits_p, *control_point(),
                                [pats["checker"][0]], control_supply())
        cases.append(case)
        stims[name] = ("pattern", st, bits_p, kit.vdd_nom)
    truns = ngspice.run_many(cases, kit, "loader, pattern, fault", timeout=3600)
    loader, pattern, controls = {}, {}, {}
    for name, (kind, st, bits, v) in stims.items():
        if kind == "loader":
            loader[name] = read_loader(truns[name], st, bits, v)
        elif name in ("planted_open_rwl", "control_collapse"):
            controls[name] = read_pattern(truns[name], st, bits, v)
        else:
            pattern[name] = read_pattern(truns[name], st, bits, v)
            loader[name] = read_loader(truns[name], st, bits, v)

    res = dict(kit=kit.name, form=form, cell=c.as_dict(), v_ret=v_ret,
               vdd=kit.vdd_nom, vdd_min=kit.vdd_min, vdd_max=kit.vdd_max, i_osc=spec["oscillator"]["i_osc"],
               pattern_array=[words_p, bits_p], store_array=[16, 16], cells=cells,
               worst_drv_point=worst_key, mc=dict(corner=w_corner, temp=w_temp, samples=mc),
               leak=leak, loader=loader, pattern=pattern, controls=controls, retention=ret, drv_hold=dhold,
               seconds=round(time.time() - t0, 1))
    # CPU seconds of every ngspice run of this flow (the CI budget is counted in them)
    res["cpu_s"] = round(sum(r.cpu or 0.0 for rs in (runs, mc_runs, lruns, truns) for r in rs.values())
                         + sum(r.get("cpu_s") or 0.0 for r in (*ret.values(), *dhold.values())), 1)
    res["derived"] = derived(res)
    out = store_dir(kit_name) / "results.json" if build is None else folder / "results.json"
    out.write_text(json.dumps(res, indent=1))
    say(f"[{kit.name}] store benches done in {res['seconds']:.0f} s: {out}")
    return res


def _grid_text(g: dict) -> str:
    return f"{g['start']:g} to {g['stop']:g} V in {g['step'] * 1e3:g} mV, then the nominal supply"


def _interp_leak(leak: dict, v: float) -> float:
    vs = sorted(leak)
    return float(np.interp(v, vs, [leak[x] for x in vs]))


def _drv_rank(r: dict) -> tuple:
    """Worse is greater: the higher DRV; on a tie (both on one grid step) the smaller hold SNM at
    that DRV, the point nearer to failing there."""
    return r["drv"], -r.get("snm_drv", 0.0)


def worst_drv_key(points: dict):
    """The key of the worst-DRV point (_drv_rank).  On the 50 mV corner grid several points share
    the highest DRV; the Monte Carlo then runs at the one with the thinnest lobe there (sg13g2,
    2026-12-17: tt, ss, ff at 55 C and snfp at -15/27/55 C all 0.25 V, SNM there 37-39 mV at 55 C
    and 10-13 mV at snfp), not at whichever the dict lists first."""
    return max(points, key=lambda k: _drv_rank(points[k]))


def drv_worst_of(cells: dict, samples: list) -> dict:
    """The worst (greatest) DRV over the corner points and over the Monte Carlo samples, and
    where each was found.  Each DRV is a supply the cell was shown to hold at (sram.drv); a
    bounded one (every swept supply held: drv_fails_at None) counts with its bound.  No corner
    point, no sample or a DRV that is not a number: drv_worst None (the margin is undecided, the
    row fails)."""
    figs = [r.get("drv") for r in cells.values()] + [x.get("drv") for x in samples]
    if not cells or not samples or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in figs):
        return dict(drv_corners=None, drv_corners_at="not measured", drv_mc=None, drv_mc_at="not measured",
                    drv_worst=None)
    c_at = worst_drv_key(cells)
    s_w = samples[worst_drv_key(dict(enumerate(samples)))]
    return dict(drv_corners=cells[c_at]["drv"], drv_corners_at=c_at, drv_corners_fails_at=cells[c_at].get("drv_fails_at"),
                drv_mc=s_w["drv"], drv_mc_at=f"seed {s_w['seed']}", drv_mc_fails_at=s_w.get("drv_fails_at"),
                drv_worst=max(cells[c_at]["drv"], s_w["drv"]))


def _positive(x) -> bool:
    """A leakage figure: a finite current above zero (zero or below: read with the wrong sign)."""
    return finite(x) and x > 0


def _periphery(row: dict):
    """A leakage run's periphery current (A): what vdd and vdd_p deliver, each a finite current
    of its sign (>= 0: vdd_p delivers 0 in retention); None where a part is not."""
    parts = (row.get("vdd"), row.get("p"))
    return sum(parts) if all(finite(x) and x >= 0 for x in parts) else None


def worst_of(points: list, greatest: bool, valid=finite) -> tuple:
    """(figure, where) of the greatest (or least) of (figure, where) pairs.  Decided only where
    every point is valid (default: a finite number): a point that is not, or no point at all,
    gives (None, why); it never drops out of the worst case (Python's max and min keep or drop
    a NaN by its place in the list, and a -inf leakage is the least)."""
    bad = [str(w) for v, w in points if not valid(v)]
    if bad:
        return None, "not measured at " + ", ".join(bad[:4]) + (" ..." if len(bad) > 4 else "")
    if not points:
        return None, "not measured"
    pick = max if greatest else min
    return pick(points, key=lambda p: p[0])


def derived(res: dict) -> dict:
    """The figures the spec rows hold, each with where its worst case came from."""
    d = {}
    cells = res["cells"]
    samples = res["mc"]["samples"]
    d.update(drv_worst_of(cells, samples))
    d["drv_margin"] = None if d["drv_worst"] is None else sram.drv_margin(res["v_ret"], d["drv_worst"])
    # the least hold SNM at the nominal supply over the corner points and the samples
    snm_c = [(r.get("snm_nom"), k) for k, r in cells.items()]
    snm_s = [(s.get("snm_nom"), f"seed {s.get('seed')}") for s in samples]
    d["snm_hold_min"], d["snm_hold_at"] = worst_of(snm_c + snm_s, greatest=False)
    d["snm_mc_min"], d["snm_mc_at"] = worst_of(snm_s, greatest=False)
    # leakage at 55 C (the spec point), conservative: the worst periphery over the corners
    # measured + 256 x the worst cell over every corner (the two worst cases need not share
    # a corner); only where the states held.  A leakage run that failed, or lacks 55 C, is a
    # corner not measured: the figure is undecided, never the worst of the others.
    held = True
    per = {"awake": [], "ret": []}
    for cn, L in res["leak"].items():
        row = L["temps"].get("55") if L.get("ok") else None
        if row is None:
            held = False
            for mode in per:
                per[mode].append((None, f"{cn} ({'no 55 C point' if L.get('ok') else 'simulation failed'})"))
            continue
        for mode in per:
            held &= row[mode]["held"]
            per[mode].append((_periphery(row[mode]), cn))
    n = res["store_array"][0] * res["store_array"][1]
    cell55 = {k: r for k, r in cells.items() if k.endswith("@55")}
    for mode, key in (("awake", "leak_nom"), ("ret", "leak_ret")):
        p_val, p_at = worst_of(per[mode], greatest=True, valid=_positive)
        c_val, c_at = worst_of([(r.get(key), k) for k, r in cell55.items()], greatest=True, valid=_positive)
        if p_val is None or c_val is None:
            d[f"leak_{mode}"] = None
            d[f"leak_{mode}_at"] = "; ".join(f"{what} {at}" for what, v, at in (("periphery", p_val, p_at),
                                                                                ("cell", c_val, c_at)) if v is None)
            held = False
            continue
        d[f"leak_{mode}"] = p_val + n * c_val
        d[f"leak_{mode}_at"] = (f"periphery {p_val * 1e9:.2f} nA ({p_at}) + {n} cells x "
                                f"{c_val * 1e12:.2f} pA ({c_at}), 55 C")
        held &= all(r["held"] for r in cell55.values())
    d["leak_complete"] = held and all(L.get("ok") for L in res["leak"].values())
    pe = [p["errors"] for p in res["pattern"].values()]
    d["pattern_errors"] = None if (not pe or any(e is None for e in pe)) else sum(pe)
    le = [p["errors"] for p in res["loader"].values()]
    d["loader_errors"] = None if (not le or any(e is None for e in le)) else sum(le)
    f = res["controls"].get("planted_open_rwl", {})
    d["open_rwl_caught"] = bool(f.get("ok") and f.get("errors", 0) > 0)
    cc = res["controls"].get("control_collapse", {})
    ret = res.get("retention", {})
    d["retention_lost_vret"] = retention_lost(ret, res["v_ret"])
    ctl = [retention_lost({k: v}, control_supply()) for k, v in ret.items()]
    d["retention_lost_control"] = None if (not ctl or None in ctl) else ctl
    d["drv_hold_lost"], d["drv_hold_bits"], d["drv_hold_lost_at"] = drv_hold_lost(res.get("drv_hold", {}))
    # the controls: the pattern deck held at the control supply loses data, and every retention
    # deck (every seed) loses data there
    ret_ok = bool(d["retention_lost_control"] and all(n > 0 for n in d["retention_lost_control"]))
    if res.get("form") == "ci":
        d["collapse_caught"] = ret_ok          # the ci form has no pattern-deck control
    else:
        d["collapse_caught"] = bool(cc.get("ok") and cc.get("errors", 0) > 0 and ret_ok)
    return d


# ----------------------------------------------------------------------------- retention bench
def retention_flow(kit, c, folder: Path, v_ret: float, worst: tuple, form: str = "short") -> dict:
    """Retention bench decks (retention_points: short form, seeds 1..3 at the worst-DRV corner
    and temperature and seed 1 at tt 27 C; long, seeds 1..10 there; ci, seed 1 there); each
    holds the checkerboard and its inverse T_HOLD_RET at v_ret and at the control supply.
    Returns deck name -> read_retention result."""
    from . import store_retention as R
    words, bits = (16, 16) if form == "long" else (4, 8)
    cases, stims = [], {}
    for cn, t, seed in retention_points(form, worst):
        name = f"ret_{cn}_{t:g}C_s{seed}"
        case, st = R.retention_case(kit, c, name, folder, cn, t, seed, [v_ret, control_supply()], T_HOLD_RET, words, bits)
        cases.append(case)
        stims[name] = (st, cn, t, seed)
    runs = ngspice.run_many(cases, kit, f"retention bench (mismatch, hold {T_HOLD_RET * 1e3:g} ms)")
    out = {}
    for name, (st, cn, t, seed) in stims.items():
        out[name] = dict(corner=cn, temp=t, seed=seed, **R.read_retention(runs[name], st))
    return out


# ----------------------------------------------------------------------------- DRV hold cross-check
# The array the stated DRVs are held in: one word of two cells, written 01 then 10, so each cell
# holds a 0 and a 1 once and the two states share the supply ramp (4 bit-reads per deck).
DRV_HOLD_ARRAY = (1, 2)
DRV_HOLD_ROUNDS = [[0b01], [0b10]]


def drv_hold_points(form: str, cells: dict, worst_key: str) -> list[tuple]:
    """(corner, temperature, stated DRV) of the transient cross-check decks: spec/conditions.toml
    [store.forms.<form>] drv_hold, "worst" (the worst-DRV point only) or "all" (every corner
    point whose DRV the datasheet states)."""
    which = conditions.form("store", form)["drv_hold"]
    if which not in ("worst", "all"):
        raise conditions.ConditionsError(f"spec/conditions.toml [store.forms.{form}] drv_hold = {which!r}: "
                                         "use \"worst\" or \"all\"")
    keys = [worst_key] if which == "worst" else list(cells)
    return [(k.split("@")[0], float(k.split("@")[1]), cells[k]["drv"]) for k in keys]


def drv_hold_flow(kit, c, folder: Path, points: list[tuple]) -> dict:
    """The hold-SNM DRV cross-checked by a transient: at each (corner, temperature, DRV) the
    1 x 2 array with nominal devices (the corner's own section, no mismatch: the DRV it checks
    is the nominal cell's) is written, held T_HOLD_RET at the stated DRV and read
    (store_retention: inputs low, 50 ns supply ramps, q read 100 ns after the wake).  A bit
    lost means the datasheet states a DRV at which the cell does not hold.  The Monte Carlo's
    DRVs are not held here (a seed draws the butterfly's two half-cells, not an array's cells);
    the retention bench holds the mismatched array at v_ret.  Returns deck name -> result."""
    from . import store_retention as R
    words, bits = DRV_HOLD_ARRAY
    cases, stims = [], {}
    for cn, t, v in points:
        name = f"drvhold_{cn}_{t:g}C"
        case, st = R.retention_case(kit, c, name, folder, cn, t, None, [v], T_HOLD_RET, words, bits,
                                    rounds=DRV_HOLD_ROUNDS)
        cases.append(case)
        stims[name] = (st, cn, t, v)
    runs = ngspice.run_many(cases, kit, f"DRV hold cross-check (nominal, hold {T_HOLD_RET * 1e3:g} ms at the DRV)")
    return {name: dict(corner=cn, temp=t, v=v, **R.read_retention(runs[name], st))
            for name, (st, cn, t, v) in stims.items()}


def drv_hold_lost(dhold: dict) -> tuple:
    """(bits lost over every cross-check deck at its stated DRV, bits read, the points that lost
    any); (None, 0, []) when no deck ran, a deck failed or a deck has no read at its DRV."""
    if not dhold:
        return None, 0, []
    n, bits, at = 0, 0, []
    for r in dhold.values():
        e = r.get("supplies", {}).get(f"{r['v']:g}") if r.get("ok") else None
        if e is None or not e.get("bits"):
            return None, 0, []
        n, bits = n + e["lost"], bits + e["bits"]
        if e["lost"]:
            at.append(f"{r['corner']}@{r['temp']:g} {r['v']:.3f} V")
    return n, bits, at


def retention_lost(ret: dict, v: float):
    """Bits lost at hold supply v over the retention decks given; None if a deck failed."""
    if not ret:
        return None
    n = 0
    for r in ret.values():
        if not r.get("ok"):
            return None
        e = r["supplies"].get(f"{v:g}")
        if e is None:
            return None
        n += e["lost"]
    return n


# ----------------------------------------------------------------------------- check
def limit_of(lim: dict, i_osc: float, vdd: float) -> dict:
    """A row's limit on a kit in plain kinds: max_fraction is a fraction of the oscillator's
    current i_osc (A), min_fraction_vdd a fraction of the supply vdd (V); min, max and value
    stay as they are."""
    out = {k: v for k, v in lim.items() if k in ("min", "max", "value")}
    if "max_fraction" in lim:
        out["max"] = lim["max_fraction"] * i_osc
    if "min_fraction_vdd" in lim:
        out["min"] = lim["min_fraction_vdd"] * vdd
    return out


_UNKNOWN = object()


def _drv_text(v, at: str = "", fails_at=_UNKNOWN) -> str:
    """A DRV as the datasheet states it: 'V V at X (fails at F)', or '<= V V at X' when every
    swept supply held (fails_at None: a bound), or 'V V at X' where no failing supply was
    recorded."""
    if v is None:
        return "not measured"
    where = f" at {at}" if at else ""
    if fails_at is None:
        return f"<= {v:.3f} V{where} (held at every swept supply)"
    if fails_at is _UNKNOWN:
        return f"{v:.3f} V{where}"
    return f"{v:.3f} V{where} (fails at {fails_at:.3f})"


def check(res: dict, spec: dict | None = None) -> tuple[int, str]:
    """Every row's limit beside the measured value, PASS/FAIL; returns (misses, text)."""
    spec = spec or load_spec()
    kit, d = res["kit"], res["derived"]
    i_osc, vdd = spec["oscillator"]["i_osc"], res["vdd"]
    rows, misses = [], 0
    for row in spec["row"]:
        lim = row[kit]
        rid = row["id"]
        if rid == "v_ret":
            val, ok, txt = res["v_ret"], abs(res["v_ret"] - lim["value"]) < 1e-9, f"= {lim['value']} V (frozen)"
            shown = f"{val:.3f} V"
        elif rid == "drv_margin":
            # the figure lies on the supply grid (derived: sram.drv_margin, integer mV); the
            # comparison at 1 uV (sram.at_least), so a margin on the limit is decided by the
            # grid, not by how 0.40 - 0.30 rounds in binary
            val = d["drv_margin"]
            ok = sram.at_least(val, lim["min"])
            txt = f">= {lim['min']:.3f} V"
            corners = _drv_text(d["drv_corners"], d["drv_corners_at"], d.get("drv_corners_fails_at", _UNKNOWN))
            mcs = _drv_text(d["drv_mc"], d.get("drv_mc_at", ""), d.get("drv_mc_fails_at", _UNKNOWN))
            shown = "undecided (no DRV)" if val is None else (
                f"{val:.3f} V: worst DRV over corners {corners}, Monte Carlo {mcs}; "
                "a DRV is the lowest swept supply shown to hold")
        elif rid == "retention":
            val = d.get("retention_lost_vret")
            ok = meets(val, hi=lim["max"])
            txt = f"<= {lim['max']}"
            nd = len(res.get("retention", {}))
            shown = "no run" if val is None else f"{val} ({nd} decks, mismatch seeds, hold {T_HOLD_RET * 1e3:g} ms)"
        elif rid == "drv_hold":
            val = d.get("drv_hold_lost")
            ok = meets(val, hi=lim["max"])
            txt = f"<= {lim['max']}"
            dh = res.get("drv_hold", {})
            pts = (", ".join(f"{r['corner']}@{r['temp']:g}" for r in dh.values()) if len(dh) <= 2
                   else f"{len(dh)} corner points")
            shown = "no run" if val is None else (
                f"{val} of {d.get('drv_hold_bits')} ({pts}, nominal devices, "
                f"hold {T_HOLD_RET * 1e3:g} ms at the stated DRV)"
                + (f"; lost at {', '.join(d['drv_hold_lost_at'])}" if d.get("drv_hold_lost_at") else ""))
        elif rid in ("pattern", "loader"):
            val = d[f"{rid}_errors"]
            ok = meets(val, hi=lim["max"])
            txt = f"<= {lim['max']}"
            shown = "no run" if val is None else f"{val} ({len(res[rid])} runs)"
        elif rid in ("leak_ret", "leak_awake"):
            val = d[rid]
            cap = limit_of(lim, i_osc, vdd)["max"]
            # a leakage is a positive current: zero or below was read with the wrong sign or not
            # at all, and -inf (or nan, None) is no figure (spec.meets)
            ok = bool(d["leak_complete"] and meets(val, hi=cap) and val > 0)
            txt = f"<= {cap * 1e9:.1f} nA ({lim['max_fraction']:g} x {i_osc * 1e9:.0f} nA)"
            shown = (f"undecided: {d[rid + '_at']}" if not finite(val) else
                     f"{val * 1e9:.2f} nA: {d[rid + '_at']}" + ("" if d["leak_complete"] else " (a state did not hold)"))
        elif rid == "snm_hold":
            val = d["snm_hold_min"]
            cap = limit_of(lim, i_osc, vdd)["min"]
            ok = meets(val, lo=cap)
            txt = f">= {cap * 1e3:.0f} mV ({lim['min_fraction_vdd']:g} x VDD)"
            at = d.get("snm_hold_at", "")
            shown = f"undecided: {at}" if not finite(val) else f"{val * 1e3:.0f} mV" + (f" ({at})" if at else "")
        else:
            ok, txt, shown = False, "?", "unknown row"
        misses += 0 if ok else 1
        rows.append((rid, row["item"], txt, shown, "PASS" if ok else "FAIL"))
    fault_ok = d["open_rwl_caught"]
    misses += 0 if fault_ok else 1
    rows.append(("fault", "Planted fault: opened read wordline in one cell, caught by the pattern test",
                 "caught", "caught" if fault_ok else "NOT caught", "PASS" if fault_ok else "FAIL"))
    col_ok = d.get("collapse_caught", False)
    misses += 0 if col_ok else 1
    ctl = d.get("retention_lost_control")
    cc = res.get("controls", {}).get("control_collapse", {})
    shown = ((f"pattern deck {cc.get('errors')} bits" if cc else "pattern deck: not in the ci form")
             + f"; retention decks {ctl} bits" if ctl is not None else "no run")
    rows.append(("control", f"Control: hold at {control_supply()} V (below every DRV) for the same hold time loses data "
                 "(pattern deck, and every retention deck)", "data lost in each",
                 ("lost: " if col_ok else "NOT lost in each: ") + shown, "PASS" if col_ok else "FAIL"))
    lines = [f"store check, {kit} ({res['form']} form, cell {res['cell']['name']}, v_ret {res['v_ret']} V)",
             "| row | item | limit | measured | |", "|---|---|---|---|---|"]
    lines += [f"| {a} | {b} | {c} | {e} | {f} |" for a, b, c, e, f in rows]
    return misses, "\n".join(lines)


def failed_rows(check_text: str) -> list[str]:
    """Row ids that FAIL in a check table (check()'s text)."""
    return [ln.split("|")[1].strip() for ln in check_text.splitlines()
            if ln.startswith("| ") and ln.rstrip().endswith("| FAIL |")]


def row_ids(check_text: str) -> list[str]:
    """Every row id of a check table (check()'s text), PASS or FAIL."""
    return [ln.split("|")[1].strip() for ln in check_text.splitlines()
            if ln.startswith("| ") and ln.rstrip().endswith(("| PASS |", "| FAIL |"))]


def plant_faults(kit_name: str, build: Path | None = None) -> list[tuple[str, bool]]:
    """The store's planted fault for `make faults`: an opened read wordline in one cell of the
    trimmed array (a patched copy of the fault-free netlist, both in build/<kit>/faults/store).
    Caught means the pattern test (all-1 round at the retention supply) reads a wrong bit on
    the faulty array while the same run on the fault-free array reads every bit right."""
    from .sim.store_stim import patterns
    kit = get_kit(kit_name)
    choice = design_choice(kit_name, load_spec())
    c = sram.candidate(choice["cell"], kit.lmin, kit.wmin, kit.thick)
    folder = build or (ROOT / "build" / kit_name / "faults" / "store")
    words, bits = 4, 8
    good = write_store(kit, c, folder, words, bits)
    bad = plant_open_rwl(good, folder, words)
    rnd = [patterns(words, bits)["all1"][0]]
    cases, stims = [], {}
    for name, net in (("good", good), ("open_rwl", bad)):
        case, st = pattern_case(kit, name, folder, net, words, bits, *fault_point(), rnd, choice["v_ret"])
        cases.append(case)
        stims[name] = st
    runs = ngspice.run_many(cases, kit, "store planted fault")
    res = {n: read_pattern(runs[n], stims[n], bits, kit.vdd_nom) for n in stims}
    caught = bool(res["good"]["ok"] and res["good"]["errors"] == 0 and res["open_rwl"]["ok"]
                  and res["open_rwl"]["errors"] > 0)
    return [("store: read wordline open in one cell (pattern test)", caught)]


def write_datasheet(res: dict, check_text: str) -> Path:
    """datasheets/<kit>/store.md: what ran, the check table, the per-corner figures."""
    d, kit = res["derived"], res["kit"]
    c = res["cell"]
    L = [f"# 8T trim store, {kit} (schematic level)", "",
         f"Generated by `python -m cotile.store --kit {kit}{ {'long': ' --long', 'ci': ' --ci'}.get(res['form'], '')}` "
         f"({res['form']} form, {res['seconds']:.0f} s wall, {res.get('cpu_s', 0):.0f} ngspice CPU-s); every figure below "
         "was measured in that run.", "",
         f"- Cell `{c['name']}` (W/L um): pull-up {c['pu_w']}/{c['pu_l']}, pull-down {c['pd_w']}/{c['pd_l']}, "
         f"write access {c['pg_w']}/{c['pg_l']}, read port {c['rd_w']}/{c['rd_l']}",
         f"- Organisation 16 words x 16 bits; pattern test on {res['pattern_array'][0]} x {res['pattern_array'][1]}"
         f"{' (trimmed array, CI)' if res['pattern_array'] != [16, 16] else ''}",
         f"- Nominal supply {res['vdd']} V, retention supply {res['v_ret']} V; bits 0..7 drive the ladder "
         "code, bits 8..15 hold its complement (docs/store.md)", "", "## Check", "", check_text, "",
         "## Cell over corners and temperature", "",
         "DRV: the lowest swept supply at which the cell holds, walking down from the top of the sweep "
         f"({_grid_text(drv_grid())}); a supply holds where the hold SNM exceeds one input step of the butterfly "
         f"(supply/{BUTTERFLY_STEPS}: a smaller lobe is not resolved); the cell does not hold at the supply below "
         "the DRV (\"fails at\").  "
         "\"<=\": every swept supply held, the DRV is at most the bottom of the sweep.", "",
         f"Transient hold at the DRV: the {DRV_HOLD_ARRAY[0]} x {DRV_HOLD_ARRAY[1]} array, nominal devices, each cell "
         f"written 0 and 1 and held {T_HOLD_RET * 1e3:g} ms at the stated DRV (row drv_hold): bits lost of those read.", "",
         "| corner @ C | DRV (V) | fails at (V) | hold SNM at the DRV (mV) | transient hold at the DRV | hold SNM at VDD (mV) "
         "| leak/cell at VDD (pA) | leak/cell at v_ret, rbl 0 V (pA) |",
         "|---|---|---|---|---|---|---|---|"]
    held_at = {f"{r['corner']}@{r['temp']:g}": r for r in res.get("drv_hold", {}).values()}
    for k, r in res["cells"].items():
        fa = r.get("drv_fails_at")
        h = held_at.get(k)
        e = h.get("supplies", {}).get(f"{h['v']:g}") if h and h.get("ok") else None
        ht = "not run" if h is None else ("run failed" if e is None else f"{e['lost']} of {e['bits']}")
        sd = f"{r['snm_drv'] * 1e3:.1f}" if r.get("snm_drv") is not None else "-"
        L.append(f"| {k} | {'<= ' if fa is None else ''}{r['drv']:.3f} | {'-' if fa is None else f'{fa:.3f}'} | {sd} | {ht} | "
                 f"{r['snm_nom'] * 1e3:.0f} | {r['leak_nom'] * 1e12:.2f} | {r['leak_ret'] * 1e12:.2f} |")
    mc = res["mc"]
    drvs = [s["drv"] for s in mc["samples"]]
    snms = [s["snm_nom"] for s in mc["samples"]]
    # the worst sample of each figure as the check took it (derived), not a second max/min here
    mc_drv = "-" if d.get("drv_mc") is None else f"{d['drv_mc']:.3f} V"
    mc_snm = "-" if d.get("snm_mc_min") is None else f"{d['snm_mc_min'] * 1e3:.0f} mV ({d['snm_mc_at']})"
    nb = sum(s.get("drv_fails_at", 0) is None for s in mc["samples"])
    L += ["", f"## Monte Carlo (mismatch, {len(drvs)} fixed seeds from {mc['samples'][0]['seed'] if mc['samples'] else '-'}, "
          f"{mc['corner']} {mc['temp']:g} C, {_grid_text(mc_grid())})", "",
          f"DRV (lowest swept supply shown to hold) mean {np.mean(drvs):.3f} V, sigma {np.std(drvs):.3f} V, "
          f"max {mc_drv} ({d['drv_mc_at']})"
          + (f", {nb} sample(s) held at every swept supply (counted at the bottom of the sweep, a bound)" if nb else "")
          + f"; hold SNM at VDD mean {np.mean(snms) * 1e3:.0f} mV, min {mc_snm}.", "",
          "## Leakage of the whole 16 x 16 store (nA)", "",
          "| corner | C | awake: vdd / vdd_p / vdd_cell = total | retention: vdd / vdd_p / vdd_cell = total |",
          "|---|---|---|---|"]
    for cn, Lk in res["leak"].items():
        if not Lk.get("ok"):
            L.append(f"| {cn} | - | simulation failed | |")
            continue
        for t, row in Lk["temps"].items():
            a, r = row["awake"], row["ret"]
            L.append(f"| {cn} | {t} | {a['vdd'] * 1e9:.2f} / {a['p'] * 1e9:.2f} / {a['cell'] * 1e9:.2f} = "
                     f"{a['total'] * 1e9:.2f} | {r['vdd'] * 1e9:.3f} / {r['p'] * 1e9:.3f} / {r['cell'] * 1e9:.3f} = "
                     f"{r['total'] * 1e9:.3f} |")
    L += ["", "## Serial loader and pattern test", "", "| run | bit errors | words |", "|---|---|---|"]
    rows = ([(f"loader stages: {n}", p) for n, p in res["loader"].items()]
            + [(f"dout read back: {n}", p) for n, p in res["pattern"].items()]
            + [(n, p) for n, p in res["controls"].items()])
    for name, p in rows:
        items = p.get("loads") or p.get("reads") or []
        L.append(f"| {name} | {p['errors'] if p['errors'] is not None else 'failed'} | "
                 + ", ".join(f"{i['got']}" for i in items[:8]) + (" ..." if len(items) > 8 else "") + " |")
    # the layout sign-off's section (sky130), from its last run, if there is one
    from .signoff.store import layout_section
    sec = layout_section(kit)
    if sec:
        L += ["", sec]
    listed = unmet.find(kit, "store")
    if listed:
        L += ["", "## Not met or not built (spec/unmet.toml: the limit stays; the reason and the next step)", ""]
        L += unmet.markdown(listed)
    path = ROOT / "datasheets" / kit / "store.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="cotile.store", description=__doc__)
    p.add_argument("--kit", default="sky130")
    p.add_argument("--size", action="store_true", help="re-run the cell sizing sweep")
    p.add_argument("--long", action="store_true", help="full 16 x 16 array, more Monte Carlo")
    p.add_argument("--faults", action="store_true", help="only the planted fault (make faults)")
    p.add_argument("--ci", action="store_true", help="the CI form (make test): one deck per bench, no datasheet")
    a = p.parse_args(argv)
    if unknown_kit("cotile.store", a.kit):
        return 2
    try:
        kit = get_kit(a.kit)
        ngspice.require_tool("ngspice", "apt-get install ngspice")
        if a.faults:
            res = plant_faults(a.kit)
            for name, caught in res:
                print(f"{kit.name} {name}: {'CAUGHT' if caught else 'NOT CAUGHT'}")
            return 0 if all(c for _, c in res) else 1
        if a.size:
            res = size_sweep(a.kit)
            spec = load_spec()
            frozen = design_choice(a.kit, spec)["cell"]
            margin = next(r for r in spec["row"] if r["id"] == "drv_margin")[a.kit]["min"]
            frac = next(r for r in spec["row"] if r["id"] == "leak_ret")[a.kit]["max_fraction"]
            budget = sram.cell_leak_budget(spec["oscillator"]["i_osc"], frac, 256)
            cands = sram.cell_candidates(kit.lmin, kit.wmin, kit.thick)
            worst_drv, worst_leak = {}, {}
            undecided = [c.name for c in cands if None in (res[c.name]["worst_drv"], res[c.name]["worst_leak"],
                                                           res[c.name]["min_snm_nom"])]
            if undecided:
                raise sram.StoreError(f"sizing sweep: candidates {undecided} have a figure that is not a number "
                                      "at some corner point; rerun the sweep")
            for c in cands:
                r = res[c.name]
                worst_drv[c.name] = r["worst_drv"]
                v_r = sram.retention_supply(r["worst_drv"], margin)
                worst_leak[c.name] = candidate_leak_ret(r["points"], v_r)
                r["v_ret_rule"], r["worst_leak_ret"] = v_r, worst_leak[c.name]
            chosen, meets = sram.choose_cell(cands, worst_leak, worst_drv, budget, kit.vdd_nom, margin)
            res["_choice"] = dict(cell=chosen.name, meets=meets, cell_budget=budget, frozen=frozen)
            path = store_dir(a.kit) / "size.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(res, indent=1))
            for c in cands:
                r = res[c.name]
                print(f"{kit.name} {c.name}: worst DRV {r['worst_drv']:.3f} V -> retention {r['v_ret_rule']:.2f} V, "
                      f"worst leak/cell there {r['worst_leak_ret'] * 1e12:.2f} pA (at VDD {r['worst_leak'] * 1e12:.2f} pA), "
                      f"min hold SNM {r['min_snm_nom'] * 1e3:.0f} mV, gate area {r['area_proxy']:.3f} um2")
            print(f"{kit.name}: per-cell retention budget {budget * 1e12:.1f} pA; the rule chooses {chosen.name}"
                  f"{'' if meets else ' (NONE meets the budget: lowest-leakage candidate)'}; frozen in spec/store.toml: {frozen}")
            if chosen.name != frozen:
                print(f"cotile.store: the sizing rule chooses {chosen.name} but spec/store.toml freezes {frozen}: "
                      "update [design] with a written reason", file=sys.stderr)
                return 1
            if not a.long:
                return 0
        res = run_flow(a.kit, form="ci" if a.ci else ("long" if a.long else "short"))
        misses, text = check(res)
        print(text)
        print(f"{kit.name} store {res['form']} form: ngspice {res['cpu_s']:.0f} CPU-s, {res['seconds']:.0f} s wall")
        if not a.ci:
            write_datasheet(res, text)
        return 1 if misses else 0
    except (KitError, sram.StoreError, RuntimeError, FileNotFoundError) as e:
        print(f"cotile.store: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
