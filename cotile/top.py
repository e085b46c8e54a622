"""The top-level bench (brief, first acceptance item; issue 5 item 5).

    python -m cotile.top --kit sky130 [--form ci] [--corners tt,ss,ff] [--views schematic,extracted] [--no-fault]
    python -m cotile.top --kit sky130 --faults          # only the planted fault (make faults)

Two transients per view and corner, both on the subsystem netlist's terms (`top`,
cotile/blocks/top.py: the store's dout[7:0] wired to the oscillator's code0..code7):
  phase 1 (benches/top_store.cir.j2): `top` itself, both blocks connected, the store's
    simulator settings.  The array powers up; the calibrated code of that corner and view, as
    the word code | (~code << 8), is shifted into the serial loader, written to word 0 and
    read back into the output latches; the periphery then goes off and the array to its
    retention supply, as in use, and the latches hold the word (the oscillator disabled).
  phase 2 (benches/osc_tran.cir.j2): the oscillator of the same view with the oscillator
    benches' settings, its code pins held at the levels phase 1 left on them (read at the
    oscillator's pins, so a miswired trim bus hands over the wrong code).
Why two runs and not one (measured on sky130, 16 x 16 store, docs/top.md): no integration
setting serves both blocks.  The oscillator needs gear and chgtol=1e-18 (docs/decisions.md 4);
with them the store's loader crawled (38 ns of the 0.33 us store phase in 8 CPU-minutes, ps
steps at every clock edge; gear at chgtol=1e-16: 48 ns); the store's own settings cost 510
CPU-s for the 0.33 us and would leave the oscillator's flip-flops on the tolerance that
mis-captured; and ngspice fixes the options when an analysis starts (a stop / option /
resume in one run keeps the first options: tested).  The hand-over is checked: each level
within 5 % of VDD of a rail and still (under 10 mV over the hold with the periphery off),
and the same levels are the oscillator's sources.
Checks, each able to fail (limits: spec/top.toml, each row with its reason; f: spec/oscillator.toml):
  loader  the 16 loader stages hold the word after the shift;
  dout    every bit of dout[15:0] equals the word after the read and at the end of the hold
          (the latches hold it with the periphery off), and dout[15:8] == ~dout[7:0];
  ladder  the ladder's bypass-switch gates (code<b>_n, inside the oscillator, the output of
          the code inverter on each code pin) carry ~bit b after the read and at the end;
  f       the frequency on the handed-over code (comparator crossings, as the calibration
          measures it) within the f_trim row of spec/oscillator.toml (+-0.3 % of 32.768 kHz,
          37 C, nominal VDD).
The calibrated code comes from the two-point calibration (cotile/characterise.py, codes 64
and 192, 37 C, nominal VDD, the plan of the form's cal_form) on the same oscillator view and
corner: the extracted oscillator gets its own calibration, as it would on silicon.  Where the
oscillator benches already ran that very deck on the netlist compiled now, their run is read
again instead of run again (benches_calibration); else this flow runs it.

Views: `schematic` (both kits): the store's netlist and the oscillator's bench view
(osc_bench.sp, the view every oscillator transient uses).  `extracted` (sky130): the
oscillator's PEX netlist (`make pex`) and the extracted 16 x 16 store (`make store-layout`);
missing extractions are made here (layout, Magic extraction with parasitic C).

Views, corners, words of each form: spec/conditions.toml [top.forms] (full: make top; ci:
tests/test_top.py); temperature and supply: the oscillator's trim point ([oscillator]).

Planted fault (--faults, and in every full run): fault_patches.CODE_SWAP_MSB, a patch applied
to a copy of the `top` netlist in build/<kit>/faults/top/ (the netlister renders the fault-free
`top` only): the two most significant trim-bus wires crossed between store and ladder.  Caught
only if the ladder check AND the frequency check both flag it while the fault-free run passes
both.  Phase 1 reads which net sits on each oscillator code pin from the netlist it ran; the
fault's phase 1 ends T_PLANTED_HOLD after the read (what its bit check and phase 2 read).

Results: build/<kit>/top/results.json, datasheets/<kit>/top.md.  Exit 0 only if every row of
every view passes (a row listed in spec/unmet.toml is still a FAIL; the page names its row).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, conditions, fault_patches, flow, unmet
from . import store as store_flow
from . import spec
from .analysis import period, sram
from .blocks.top import BITS, osc_code_nets, render_top
from .kits import KitError, get_kit, unknown_kit
from .signoff import flow as signoff_flow
from .sim import benches, measure, ngspice
from .sim.store_stim import INPUTS, T_RAMP, Stim

ROOT = Path(__file__).resolve().parents[1]
F_TARGET = 32768.0
WORDS = 16                            # the product store, 16 x 16
T_POWER_UP = 20e-9                    # vdd_cell ramp at the start (see stimulus)
T_HOLD = 0.5e-6                       # phase 1 ends this long after the periphery went off
T_PLANTED_HOLD = 10e-9                  # the planted fault's phase 1 ends this long after the read
HANDOVER_MARGIN = spec.value("top", "handover_margin", "max")   # a handed-over code level lies within this
                                      # fraction of VDD of a rail (5 %) ...
HANDOVER_DRIFT = spec.value("top", "handover_drift", "max")     # ... and moved less than this (V, 10 mV) over
                                      # the last 80 % of the hold
PLANTED = fault_patches.CODE_SWAP_MSB      # the top bench's planted fault (a patch of a copy)


def say(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def top_dir(kit_name: str) -> Path:
    return flow.build_dir(kit_name) / "top"


def f_trim_limit(kit_name: str) -> float:
    return float(spec.value("oscillator", "f_trim", "abs_max", kit_name))


def frequency_ok(err_pct, limit: float) -> bool:
    """Phase 2's verdict: the frequency error on the handed-over code within +-limit (%)."""
    return bool(err_pct is not None and abs(err_pct) <= limit)


def view_corners(kit_name: str, form: str = "full") -> dict:
    """view -> device corners a form runs on this kit (spec/conditions.toml [top.forms]): the
    schematic on both kits, the extracted views (one extraction, nominal parasitic C) where the
    kit is laid out."""
    return {v["view"]: list(v["corners"]) for v in conditions.form("top", form)["views"] if kit_name in v["kits"]}


def fault_point(form: str = "full") -> tuple:
    """(view, corner) of the planted fault and its fault-free reference."""
    f = conditions.form("top", form)["fault"]
    return f["view"], f["corner"]


def word_of(code: int) -> int:
    """The stored word: the code in bits 0..7, its complement in bits 8..15 (docs/store.md)."""
    return (code & 0xFF) | ((~code & 0xFF) << 8)


# --------------------------------------------------------------------------- views
@dataclass
class View:
    name: str
    osc: Path              # netlist defining `osc`
    store: object          # words -> netlist defining `store_<words>x16`
    ctx: benches.Ctx       # the oscillator benches' context on this view (calibration)
    ladder_gate_n: str     # node of the ladder's bypass gate of bit {}: ~code bit
    loader_stage: str      # node of loader stage {}
    osc_label: str
    store_label: str


def _store_netlist(kit, folder: Path, words: int = WORDS) -> Path:
    spec = store_flow.load_spec()
    c = sram.candidate(store_flow.design_choice(kit.name, spec)["cell"], kit.lmin, kit.wmin, kit.thick)
    return store_flow.write_store(kit, c, folder, words, BITS)


def schematic_view(kit, comp, folder: Path) -> View:
    ctx = comp["ctx"]
    return View("schematic", ctx.netlist, lambda words: _store_netlist(kit, folder, words), ctx,
                "xtop.xosc.xrref.code{}_n", "xtop.xstore.xperiph.sq{}",
                "schematic, bench view of R_REF (osc_bench.sp)", "schematic (store netlist)")


def extracted_view(kit, comp) -> View:
    """The PEX netlists of both blocks (sky130): made here when missing."""
    from .signoff import flow as so
    from .signoff import store as so_store
    build = flow.build_dir(kit.name)
    osc_pex = build / "signoff" / "pex" / "osc" / "osc_pex.spice"
    if not osc_pex.exists():
        say(f"[{kit.name}] top: {osc_pex} missing, running the oscillator's layout, LVS and extraction (make pex)")
        so.layout(kit.name)
        if not (so.lvs(kit.name, blocks=("osc",)) and so.pex(kit.name, blocks=("osc",))):
            raise RuntimeError("the oscillator's LVS or extraction failed: see make pex")
    top = f"store_{WORDS}x{BITS}"
    st_pex = so_store.out_dir(kit.name) / top / "pex" / f"{top}_extracted.sp"
    if not st_pex.exists():
        gds = so_store.out_dir(kit.name) / top / f"{top}.gds"
        if not gds.exists():
            say(f"[{kit.name}] top: {gds} missing, drawing and signing off the {WORDS}x{BITS} store (make store-layout)")
            r = so_store.signoff_block(kit.name, "store", WORDS, BITS)
            if not r.clean:
                raise RuntimeError(f"the {top} layout is not clean (DRC/LVS): see make store-layout")
        st_pex, _ = so_store.extracted_store(kit, None, WORDS, BITS)
    ctx = benches.Ctx(kit, build, osc_pex.resolve(), comp["ctx"].netlist_split, comp["ctx"].tc_mode)
    st_pex = st_pex.resolve()
    return View("extracted", osc_pex.resolve(), lambda words: st_pex, ctx,
                "xtop.xosc.code{}_n", "xtop.xstore.sq{}",
                "extracted, parasitic C (make pex)", f"extracted {top}, parasitic C (make store-layout)")


# --------------------------------------------------------------------------- bench
def stimulus(kit, code: int, v_ret: float, words: int = WORDS, park: bool = True) -> Stim:
    """Shift the word in, write word 0, read it into the latches; then (park) the periphery off
    and the array at v_ret (the inputs low first, as the store's retention entry does).
    park=False: the planted fault's run, which store_case ends T_PLANTED_HOLD after the read (its
    checks read the bits after the shift and the read, and phase 2 starts from the levels then).
    The step guide (store_stim.T_GUIDE) runs while the loader, the write and the read run; the
    supply ramps (the array's power-up, the periphery's ramp down) clock no logic and are quiet
    windows, free to take the simulator's own steps (measured: the same bits and the same
    levels to 1 uV with 0.76x the time points and 0.86x the iterations on sky130; docs/top.md)."""
    st = Stim(vdd=kit.vdd_nom, abits=sram.check_organisation(words, BITS), bits=BITS)
    # power-up of the array: vdd_cell ramps from 0 (the store decks start it at VDD, where the
    # operating point leaves every identical, unwritten cell on its metastable point, both
    # nodes at ~0.73 V: 0.77 mA of crowbar at v_ret, and slow steps).  On a ramp the read
    # port's gate load on q makes every cell wake with q = 0 (docs/store.md, Retention).
    st.waves["vdd_cell"] = [(0.0, 0.0), (T_POWER_UP, kit.vdd_nom)]
    st.phases.insert(1, (0.0, f"array power-up: vdd_cell 0 -> {kit.vdd_nom} V in {T_POWER_UP * 1e9:g} ns"))
    st.quiet.append((0.0, T_POWER_UP))
    w = word_of(code)
    st.write(0, w)
    st.read(0, w)
    if not park:
        st.phase(f"periphery on, the latches hold the word; the run ends {T_PLANTED_HOLD * 1e9:g} ns on")
        return st
    st.phase(f"periphery off, array at {v_ret:g} V: the output latches (vdd) hold the word for the oscillator")
    for n in INPUTS + tuple(f"a{k}" for k in range(st.abits)):
        if n != "rst_n":
            st.set(n, 0)
    st.set("rst_n", 0)
    st.t += 2e-9
    st.quiet.append((st.t, st.t + T_RAMP + 10e-9 + T_HOLD + 5e-9))
    st.set("vdd_p", 0.0)
    st.set("vdd_cell", v_ret)
    st.t += T_RAMP + 10e-9
    return st


def cal_case(view: View, name: str, corner: str, margin: float, n_halves: int = 2):
    """The oscillator's two-point calibration deck (characterise._cal_case: codes 64 then 192
    in one run, 37 C, nominal VDD, `n_halves` measured per code: characterise.cal_halves of the
    form's cal_form), its segments planned with `margin` on the R-scaled half period: 1.2
    (benches.plan_segments) for the schematic; the extracted oscillator runs up to 1.6x slower
    (docs/layout.md), so it gets 2.0, or its window holds too few crossings."""
    if margin == 1.2:
        return characterise._cal_case(view.ctx, name, corner, sub=f"top/{view.name}", n_halves=n_halves)
    vn = view.ctx.kit.vdd_nom
    codes = characterise.cal_codes()
    segs, t = [], 0.0
    for k, code in enumerate(codes):
        th = benches.half_period_estimate(code, margin)
        settle = view.ctx.kit.tran_settle_start if k == 0 else 1     # as benches.plan_segments
        segs.append((t, vn, code, settle))
        t = (benches.T_EN + (1 + settle + n_halves + 0.4) * th) if k == 0 else t + benches.T_VDD_STEP + (1 + settle + n_halves + 0.3) * th
    case = benches.osc_case(view.ctx, name, corner, characterise.trim_temp(), vn, codes[0], t, segments=segs,
                            sub=f"top/{view.name}")
    return case, (segs, t)


def benches_calibration(view: View, corner: str, case, plan) -> dict | None:
    """The oscillator benches' own run of this very calibration, read again instead of run again
    (the CI form: tests/test_benches.py runs it earlier in the same pytest process), or None.
    Reused only if all hold: the view is the schematic (the benches' view); build/<kit>/results.json
    was made from the netlist this flow compiled (its signoff fingerprint, characterise.run);
    the benches' deck of this corner (build/<kit>/sim/cal/cal_<corner>/deck.cir) is, byte for
    byte, the deck this flow would run (same netlist path, models, temperature, supply, codes,
    segments, settings); its wave was written after that deck and before results.json; and the
    calibration read from that wave here (characterise._cal_result, as for a run of this flow's
    own) gives the code results.json holds.  Anything else, and the flow runs its own."""
    ctx = view.ctx
    if view.name != "schematic" or ctx.netlist_signoff is None:
        return None
    folder = ctx.build / "sim" / "cal" / characterise._key("cal", corner)
    res_path = ctx.build / "results.json"
    try:
        res = json.loads(res_path.read_text())
        same_netlist = res.get("netlist_sha256") == signoff_flow.fingerprint(ctx.netlist_signoff.read_text())
        same_deck = (folder / "deck.cir").read_text() == case[2]
        t_deck, t_wave = (folder / "deck.cir").stat().st_mtime, (folder / "wave.txt").stat().st_mtime
        in_order = t_deck <= t_wave <= res_path.stat().st_mtime
        theirs = res["calibration"][corner]
    except (OSError, ValueError, KeyError, TypeError):
        return None
    if not (same_netlist and same_deck and in_order and theirs.get("ok")):
        return None
    run = ngspice.Run(name=f"cal_{corner}", folder=folder, ok=True, seconds=0.0)
    r = characterise._cal_result(run, plan)
    if not r.get("ok") or r.get("code") != theirs.get("code"):
        return None
    r.update(cpu_s=0.0, reused=str(folder))
    return r


def half_period(cal: dict, code: int) -> float:
    """T/2 at `code` from this view's own calibration periods (linear in N), else from R alone."""
    t1, t2 = cal.get("t1"), cal.get("t2")
    if t1 and t2:
        lo, hi = characterise.cal_codes()
        return 0.5 * (t1 + (t2 - t1) * (code - lo) / (hi - lo))
    return benches.half_period_estimate(code, margin=1.0)


def store_case(kit, view: View, name: str, folder: Path, top_netlist: Path, corner: str, code: int,
               v_ret: float, words: int = WORDS, planted: str | None = None):
    """Phase 1: the subsystem `top` with the store's simulator settings (benches/top_store.cir.j2).
    planted: the name of the fault patched into `top_netlist` (for the deck's header), if any;
    its run stops T_PLANTED_HOLD after the read, with the periphery on (stimulus(park=False)):
    the fault's verdict reads its bits and its frequency, and the fault-free run at the same
    point holds the hand-over checks with the periphery off."""
    st = stimulus(kit, code, v_ret, words, park=planted is None)
    t_park = st.t
    t_hold = T_HOLD if planted is None else T_PLANTED_HOLD
    t_stop = t_park + t_hold
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stim.sp").write_text(st.spice())
    deck = benches.render("top_store", kit=kit, corner=corner, temp=characterise.trim_temp(), vdd=kit.vdd_nom, word=word_of(code),
                          code=code, v_ret=v_ret, store_view=view.store_label, osc_view=view.osc_label,
                          t_hold=t_hold, t_stop=t_stop, planted=planted, models=view.ctx.models(corner) + kit.thick_model_lines(corner),
                          osc_netlist=view.osc, store_netlist=view.store(words), top_netlist=top_netlist,
                          options="\n".join(tuple(kit.store_tran_options) + store_flow.TRAN_OPTIONS),
                          t_max=store_flow.T_MAX, abits=st.abits, ladder_gate_n=view.ladder_gate_n,
                          loader_stage=view.loader_stage)
    return (name, folder, deck), dict(stim=st, t_park=t_park, t_hold=t_hold, t_stop=t_stop, code=code, word=word_of(code),
                                      osc_nets=osc_code_nets(Path(top_netlist).read_text()))


def _bits(t: dict, cols: list[str], ts: float, vdd: float) -> int:
    return sum(1 << k for k, c in enumerate(cols) if float(np.interp(ts, t["time"], t[c])) > vdd / 2)


def _at(t: dict, col: str, ts: float) -> float:
    return float(np.interp(ts, t["time"], t[col]))


def evaluate_store(run, meta: dict, view: View, vdd: float) -> dict:
    """Phase 1 checks: loader, dout (after the read, at the end), complement, ladder gates, and the
    hand-over: the level on each of the oscillator's code pins at the end (logic-valid and
    still), which phase 2 holds."""
    code, word, st = meta["code"], meta["word"], meta["stim"]
    out = dict(code=code, word=f"0x{word:04x}", ok=False, cpu_s=run.cpu, wall_s=round(run.seconds, 1))
    if not run.ok:
        out["error"] = f"simulation failed: {run.folder / 'ngspice.log'}"
        return out
    try:
        w = run.table()
    except ngspice.SimError as e:
        out["error"] = str(e)
        return out
    hx = lambda v, n=4: f"0x{v:0{n}x}"
    lcols = [f"v({view.loader_stage.format(b)})" for b in range(BITS)]
    dcols = [f"v(code{b})" for b in range(8)] + [f"v(chk{b})" for b in range(8)]
    gcols = [f"v({view.ladder_gate_n.format(b)})" for b in range(8)]
    nets = meta["osc_nets"]
    t_end = float(w["time"][-1])
    # a wave that stops short of the planned end or holds a level that is not a number reads
    # nothing: np.interp holds the last point past the end, and nan > VDD/2 reads as a 0 bit
    bad = [c for c in lcols + dcols + gcols + [f"v({n})" for n in nets] if not np.all(np.isfinite(w[c]))]
    if t_end < meta["t_stop"] * (1 - 1e-6) or bad:
        out["error"] = (f"the wave ends at {t_end * 1e6:.4g} us, before {meta['t_stop'] * 1e6:.4g} us" if not bad
                        else f"levels not finite in {', '.join(bad[:4])}") + f": see {run.folder / 'ngspice.log'}"
        return out
    loader = _bits(w, lcols, st.loads[0][0], vdd)
    samples = {}
    for label, ts in (("read", st.reads[0][0]), ("end", t_end)):
        dout = _bits(w, dcols, ts, vdd)
        ladder = (~_bits(w, gcols, ts, vdd)) & 0xFF        # the ladder sees bit b where code<b>_n is low
        samples[label] = dict(t_us=round(ts * 1e6, 4), dout=hx(dout), dout_errors=bin(dout ^ word).count("1"),
                              complement_ok=bool(((dout >> 8) & 0xFF) == (~dout & 0xFF)),
                              ladder=hx(ladder, 2), ladder_errors=bin(ladder ^ code).count("1"))
    # hand-over: the oscillator's code pin b sits on trim-bus net osc_nets[b], as the netlist
    # this run simulated wires it; its level at the end, and how far it moved over the hold
    t_a = meta["t_park"] + 0.2 * meta["t_hold"]
    levels = [_at(w, f"v({n})", t_end) for n in nets]
    drift = [abs(_at(w, f"v({n})", t_end) - _at(w, f"v({n})", t_a)) for n in nets]
    out.update(loader=hx(loader), loader_errors=bin(loader ^ word).count("1"), samples=samples,
               levels=[round(v, 6) for v in levels], level_drift_mV=round(max(drift) * 1e3, 3))
    out["bits_ok"], out["levels_valid"] = phase1_verdict(out["loader_errors"], samples, levels, drift, vdd)
    out["ok"] = out["bits_ok"] and out["levels_valid"]
    return out


def phase1_verdict(loader_errors: int, samples: dict, levels: list, drift: list, vdd: float) -> tuple[bool, bool]:
    """Phase 1's checks on its figures (spec/top.toml): (bits_ok, levels_valid).
    bits_ok: the loader's wrong bits, and at each sample (after the read, at the end) dout's and
    the ladder gates' wrong bits, within their rows, and dout[15:8] == ~dout[7:0].
    levels_valid: each handed-over level (V) within handover_margin x VDD of its nearer rail, and
    every level's move over the hold (drift, V) less than handover_drift.  No sample, no level or
    a figure that is not a finite number fails."""
    lim = {r: spec.value("top", r, "max") for r in ("loader_errors", "dout_errors", "ladder_errors")}
    bits_ok = bool(samples) and loader_errors <= lim["loader_errors"] and all(
        s["dout_errors"] <= lim["dout_errors"] and s["complement_ok"] and s["ladder_errors"] <= lim["ladder_errors"]
        for s in samples.values())
    # every level and every drift judged on its own: max() over a list holding nan keeps or drops
    # the nan by its place in the list; a level or drift that is not a finite number fails
    valid = bool(levels) and all(spec.finite(v) and min(v, vdd - v) <= HANDOVER_MARGIN * vdd for v in levels)
    still = bool(drift) and all(spec.finite(d) and d < HANDOVER_DRIFT for d in drift)
    return bool(bits_ok), bool(valid and still)


def osc_case(kit, view: View, name: str, folder: str, corner: str, code: int, levels: list, th: float,
             n_halves: int = 4):
    """Phase 2: the oscillator of the same view on the levels phase 1 left on its code pins,
    the oscillator benches' own deck and settings (osc_tran.cir.j2, benches.osc_case), long
    enough for `n_halves` half periods (the form's osc_halves) after the start-up ones (the
    kit's tran_settle_start: how long its bias takes)."""
    t_stop = benches.T_EN + (1 + kit.tran_settle_start + n_halves + 0.5) * th * 1.1
    return benches.osc_case(view.ctx, name, corner, characterise.trim_temp(), kit.vdd_nom, code, t_stop, sub=folder,
                            code_levels=levels)


def evaluate_osc(run, vdd: float, limit: float, settle: int = 1) -> dict:
    """Phase 2's frequency: whole half periods after the first `settle` (the kit's
    tran_settle_start), against `limit` (%)."""
    out = dict(ok=False, cpu_s=run.cpu, wall_s=round(run.seconds, 1))
    if not run.ok:
        out["error"] = f"simulation failed: {run.folder / 'ngspice.log'}"
        return out
    try:
        m = measure.oscillation(run.table(), vdd, settle=settle)
    except ngspice.SimError as e:
        out["error"] = str(e)
        return out
    f = m.get("f") if m.get("ok") else None
    out.update(f=f, err_pct=(f / F_TARGET - 1) * 100 if f else None, n_halves=max(0, m.get("n_crossings", 0) - 1 - settle),
               f_out=m.get("f_out"), t_ramp=m.get("t_ramp"), t_delay=m.get("t_delay"), i_osc=m.get("i_total"))
    out["ok"] = out["f_ok"] = frequency_ok(out["err_pct"], limit) if f is not None else False
    return out


def _col(w: dict, name: str) -> str:
    return next(k for k in w if k.lower() == name.lower())


def combine(s: dict, o: dict | None) -> dict:
    """One row: phase 1 (bits, hand-over) and phase 2 (frequency)."""
    e = dict(s)
    e["osc"] = o
    e["f"] = o.get("f") if o else None
    e["err_pct"] = o.get("err_pct") if o else None
    e["f_ok"] = bool(o and o.get("f_ok"))
    # the oscillator's supply current in phase 2 (the store's retention leakage is the store
    # bench's figure, datasheets/<kit>/store.md: 0.5 us after the supply ramp the array's
    # nodes still settle, so phase 1 gives no leakage figure)
    e["i_osc"] = o.get("i_osc") if o else None
    e["ok"] = bool(s.get("ok") and e["f_ok"])
    return e


# --------------------------------------------------------------------------- flow
def run_flow(kit_name: str, corners=None, views=None, fault: bool = True,
             fault_only: bool = False, words: int | None = None, extracted_corners=None, merge: bool = False,
             form: str = "full") -> dict:
    """One form of spec/conditions.toml [top.forms] (full: make top; ci: tests/test_top.py):
    its views, the device corners of each and its words, unless given here.  corners: the
    corners of every view; extracted_corners: those of the extracted view.  merge: keep the
    rows of the last results.json that this run does not repeat (each row carries the time it
    was measured; the datasheet prints it)."""
    t0 = time.time()
    plan = {v["view"]: list(v["corners"]) for v in conditions.form("top", form)["views"]}
    words = conditions.form("top", form)["words"] if words is None else words
    f_view, f_corner = fault_point(form)
    kit = get_kit(kit_name)
    comp = flow.compile_kit(kit_name)
    folder = top_dir(kit_name)
    folder.mkdir(parents=True, exist_ok=True)
    spec = store_flow.load_spec()
    v_ret = store_flow.design_choice(kit_name, spec)["v_ret"]
    limit = f_trim_limit(kit_name)
    if views is None:
        views = list(view_corners(kit_name, form))
    if fault_only:
        views, corners = [f_view], [f_corner]
    vc = {v: list(extracted_corners) if (v == "extracted" and extracted_corners)
          else list(corners) if corners is not None else plan.get(v, []) for v in views}
    vs = {}
    for v in views:
        if v == "schematic":
            vs[v] = schematic_view(kit, comp, folder / "netlist")
        elif v == "extracted":
            if kit_name != "sky130":
                raise KitError(f"{kit_name} is not laid out yet: no extracted view (use --views schematic)")
            if words != WORDS:
                raise KitError(f"the extracted store is {WORDS} x {BITS}: run the extracted view with words={WORDS}")
            vs[v] = extracted_view(kit, comp)
        else:
            raise KitError(f"unknown view {v}: schematic or extracted")
    top_net = folder / "netlist" / f"top_{words}x{BITS}.sp"
    top_net.parent.mkdir(parents=True, exist_ok=True)
    top_net.write_text(render_top(kit, words))
    fault_dir = flow.build_dir(kit_name) / "faults" / "top"
    do_fault = fault or fault_only
    fault_net = PLANTED.apply_file(top_net, fault_dir / f"top_{words}x{BITS}_{PLANTED.name}.sp") if do_fault else None
    say(f"[{kit.name}] top: store {words}x{BITS} + oscillator, " + "; ".join(f"{v} {', '.join(vc[v])}" for v in vs)
        + (f", planted fault {PLANTED.name}" if do_fault else ""))

    # 1. the two-point calibration of each view and corner (the oscillator's own bench, the plan
    # of the form's cal_form); the benches' own run of the very same deck is read again if there
    # is one (benches_calibration)
    n_halves = characterise.cal_halves(conditions.form("top", form)["cal_form"])
    cases, plans, cal = [], {}, {}
    for vn, view in vs.items():
        for c in vc[vn]:
            name = f"cal_{vn}_{c}"
            case, plans[name] = cal_case(view, name, c, 2.0 if vn == "extracted" else 1.2, n_halves)
            reused = benches_calibration(view, c, case, plans[name])
            if reused:
                say(f"[{kit.name}] top: calibration {vn} {c}: the oscillator benches' run of the same deck, read again "
                    f"({reused['reused']}): code {reused['code']}")
                cal.setdefault(vn, {})[c] = reused
            else:
                cases.append(case)
    cal_runs = benches.run(cases, kit, "top: two-point calibration (codes 64, 192)") if cases else {}
    for vn in vs:
        for c in vc[vn]:
            if f"cal_{vn}_{c}" not in cal_runs:
                continue
            r = characterise._cal_result(cal_runs[f"cal_{vn}_{c}"], plans[f"cal_{vn}_{c}"])
            r["cpu_s"] = cal_runs[f"cal_{vn}_{c}"].cpu
            cal.setdefault(vn, {})[c] = r

    # 2. phase 1 per view and corner: the subsystem with the store's settings
    jobs = {}      # name -> (view name, corner, planted fault or None, calibration)
    for vn in vs:
        for c in vc[vn]:
            if cal[vn][c].get("ok"):
                jobs[f"top_{vn}_{c}"] = (vn, c, None, cal[vn][c])
    if do_fault and cal.get(f_view, {}).get(f_corner, {}).get("ok"):
        jobs[f"fault_{PLANTED.name}"] = (f_view, f_corner, PLANTED.name, cal[f_view][f_corner])
    cases, metas = [], {}
    for name, (vn, c, fl, cr) in jobs.items():
        sim = folder / ("sim" if words == WORDS else f"sim_{words}x{BITS}")
        case, metas[name] = store_case(kit, vs[vn], name, (fault_dir / sim.name if fl else sim),
                                       fault_net if fl else top_net, c, cr["code"], v_ret, words, planted=fl)
        cases.append(case)
    runs1 = benches.run(cases, kit, "top phase 1: store power-up, load, write, read, hold (oscillator connected)")
    ph1 = {name: evaluate_store(runs1[name], metas[name], vs[jobs[name][0]], kit.vdd_nom) for name in jobs}

    # 3. phase 2: the oscillator of the same view on the levels phase 1 left on its code pins
    cases = []
    for name, (vn, c, fl, cr) in jobs.items():
        s = ph1[name]
        if "levels" not in s:
            continue
        # the code those levels give the oscillator (its pins, in pin order)
        got = sum(1 << b for b, v in enumerate(s["levels"]) if v > kit.vdd_nom / 2)
        s["osc_code"] = got
        th = max(half_period(cr, cr["code"]), half_period(cr, got))
        sub = f"top/{'faults' if fl else vn}" + ("" if words == WORDS else f"_{words}x{BITS}")
        cases.append(osc_case(kit, vs[vn], f"{name}_osc", sub, c, got, s["levels"], th,
                              conditions.form("top", form)["osc_halves"]))
    runs2 = benches.run(cases, kit, "top phase 2: the oscillator on the handed-over code") if cases else {}
    res = dict(kit=kit.name, corners={v: vc[v] for v in vs}, words=words,
               views={vn: dict(osc=v.osc_label, store=v.store_label) for vn, v in vs.items()},
               temp=characterise.trim_temp(), vdd=kit.vdd_nom, v_ret=v_ret, f_target=F_TARGET, f_trim_limit_pct=limit,
               calibration=cal, top={}, fault=None)
    for name, (vn, c, fl, cr) in jobs.items():
        o = (evaluate_osc(runs2[f"{name}_osc"], kit.vdd_nom, limit, settle=kit.tran_settle_start)
             if f"{name}_osc" in runs2 else None)
        e = combine(ph1[name], o)
        if fl:
            # the code the crossed wires hand the ladder: pin b gets bit k of the word, k the
            # trim-bus net code<k> the patched netlist puts on pin b
            bad = sum(((cr["code"] >> int(metas[name]["osc_nets"][b][4:])) & 1) << b for b in range(8))
            res["fault"] = dict(name=PLANTED.name, what=PLANTED.what, ladder_code_expected=bad, run=e)
        else:
            res["top"].setdefault(vn, {})[c] = e
    for vn in vs:
        for c in vc[vn]:
            res["top"].setdefault(vn, {}).setdefault(c, dict(ok=False, error="calibration failed: no code"))
    stamp = time.strftime("%Y-%m-%d %H:%M")
    for rows in res["top"].values():
        for e in rows.values():
            e["measured"] = stamp
    if res["fault"]:
        res["fault"]["measured"] = stamp
    res["seconds"] = round(time.time() - t0, 1)
    allruns = list(cal_runs.values()) + list(runs1.values()) + list(runs2.values())
    res["cpu_s"] = round(sum((r.cpu or 0) for r in allruns), 1)
    res["cpu_by_phase_s"] = {k: round(sum((r.cpu or 0) for r in v.values()), 1)
                             for k, v in (("calibration", cal_runs), ("phase1", runs1), ("phase2", runs2))}
    tag = "" if words == WORDS else f"_{words}x{BITS}"
    out = folder / (f"results_fault{tag}.json" if fault_only else f"results{tag}.json")
    if merge and out.exists():
        _merge(res, json.loads(out.read_text()))
    if res["fault"]:
        res["fault"].update(fault_verdict(res["fault"]["run"], res["top"].get(f_view, {}).get(f_corner, {})))
    entries = [e for rows in res["top"].values() for e in rows.values()]      # none run: no verdict
    res["ok"] = bool(entries) and all(e.get("ok") for e in entries) and (res["fault"] is None or res["fault"]["caught"])
    out.write_text(json.dumps(res, indent=1, default=characterise._json))
    say(summary(res))
    return res


def fault_verdict(fr: dict, ref: dict) -> dict:
    """The planted fault's row (fr) against the fault-free run at the same point (ref): caught by
    the bits where phase 1 read its samples and a bit check failed, by the frequency where phase
    2 measured a finite f off the f_trim limit; caught only by both, with the fault-free run
    passing.  A run that read nothing (no samples, f missing or not finite) catches nothing."""
    by_bits = bool(fr.get("samples")) and not fr.get("bits_ok")
    by_f = spec.finite(fr.get("f")) and not fr.get("f_ok")
    return dict(caught_by_bits=bool(by_bits), caught_by_f=bool(by_f), reference_passes=bool(ref.get("ok")),
                caught=bool(by_bits and by_f and ref.get("ok")))


def _merge(res: dict, old: dict) -> None:
    """Rows (view, corner) of an earlier run that this one did not repeat; the earlier fault if
    this run planted none."""
    if old.get("words") != res["words"]:
        return
    for vn, rows in old.get("top", {}).items():
        for c, e in rows.items():
            if c not in res["top"].get(vn, {}):
                res["top"].setdefault(vn, {})[c] = e
                res["calibration"].setdefault(vn, {})[c] = old["calibration"][vn][c]
                res["corners"].setdefault(vn, [])
                if c not in res["corners"][vn]:
                    res["corners"][vn].append(c)
        if vn not in res["views"]:
            res["views"][vn] = old["views"][vn]
    if res["fault"] is None and old.get("fault"):
        res["fault"] = old["fault"]
    res["cpu_s"] = round(res["cpu_s"] + old.get("cpu_s", 0), 1)
    for k, v in old.get("cpu_by_phase_s", {}).items():
        res["cpu_by_phase_s"][k] = round(res["cpu_by_phase_s"].get(k, 0) + v, 1)


# --------------------------------------------------------------------------- report
def _f(x, fmt):
    return "-" if x is None else format(x, fmt)


def table(res: dict) -> list[str]:
    L = ["| view | corner | code (N interpolated) | word | loader | dout after read / at end | ladder gets (read / end) | "
         "hand-over to the oscillator | f (kHz) | error (%) | limit (%) | oscillator I (nA) | run of | result |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for vn, rows in res["top"].items():
        for c, e in rows.items():
            cr = res["calibration"][vn][c]
            n = f"{cr['code']} ({cr['n_exact']:.1f})" if cr.get("ok") else "-"
            if "samples" not in e:
                L.append(f"| {vn} | {c} | {n} | - | - | - | - | - | - | - | +-{res['f_trim_limit_pct']} | - | - | "
                         f"FAIL: {e.get('error', 'no run')} |")
                continue
            L.append(_row(res, vn, c, n, e, listed=[r["id"] for r in unmet.find(res["kit"], "top", vn, corner=c)]))
    return L


def _row(res, vn, c, n, e, listed=()) -> str:
    s_r, s_e = e["samples"]["read"], e["samples"]["end"]
    why = [] if e["ok"] else ((["bits"] if not e["bits_ok"] else []) + (["hand-over"] if not e["levels_valid"] else [])
                              + (["f"] if not e["f_ok"] else []))
    verdict = "PASS" if e["ok"] else "FAIL" + (f" (spec/unmet.toml: {', '.join(listed)})" if listed else "")
    err = (e.get("osc") or {}).get("error")
    return (f"| {vn} | {c} | {n} | {e['word']} | {e['loader']} ({e['loader_errors']} err) | "
            f"{s_r['dout']} / {s_e['dout']} ({s_r['dout_errors'] + s_e['dout_errors']} err) | "
            f"0x{(e.get('osc_code') or 0):02x} at the pins; {s_r['ladder']} / {s_e['ladder']} "
            f"({s_r['ladder_errors'] + s_e['ladder_errors']} err) | "
            f"{'valid' if e['levels_valid'] else 'INVALID'}, drift {e['level_drift_mV']:.2g} mV | "
            f"{_f(e['f'] and e['f'] / 1e3, '.3f')} | {_f(e['err_pct'], '+.3f')} | +-{res['f_trim_limit_pct']} | "
            f"{_f((e.get('osc') or {}).get('i_osc') and e['osc']['i_osc'] * 1e9, '.1f')} | {e.get('measured', '-')} | {verdict}{': ' + ', '.join(why) if why else ''}"
            f"{' (' + err + ')' if err else ''} |")


def summary(res: dict) -> str:
    L = [f"[{res['kit']}] top-level bench, {res['temp']:g} C, VDD {res['vdd']} V, store {res['words']}x16:"] + table(res)
    L += [f"calibration {vn} {c}: T(64) {_f(cr.get('t1') and cr['t1'] * 1e6, '.4f')} us, T(192) "
          f"{_f(cr.get('t2') and cr['t2'] * 1e6, '.4f')} us, N {_f(cr.get('n_exact'), '.2f')}"
          + (f" (the oscillator benches' run of the same deck, read again: {cr['reused']})" if cr.get("reused") else "")
          for vn, rows in res["calibration"].items() for c, cr in rows.items()]
    f = res.get("fault")
    if f:
        r = f["run"]
        L.append(f"planted fault {f['name']} ({f['what']}): ladder got {r.get('samples', {}).get('read', {}).get('ladder', '-')} "
                 f"for code 0x{r['code']:02x}, f {_f(r.get('f') and r['f'] / 1e3, '.3f')} kHz "
                 f"({_f(r.get('err_pct'), '+.2f')} %): {'CAUGHT' if f['caught'] else 'NOT caught'} "
                 f"(bits {'yes' if f['caught_by_bits'] else 'no'}, frequency {'yes' if f['caught_by_f'] else 'no'}, "
                 f"fault-free run passes {'yes' if f['reference_passes'] else 'NO'})")
    L.append(f"[{res['kit']}] top: {'PASS' if res['ok'] else 'FAIL'} ({res['cpu_s']:.0f} CPU-s of ngspice: "
             + ", ".join(f"{k} {v:.0f}" for k, v in res.get("cpu_by_phase_s", {}).items()) + f"; {res['seconds']:.0f} s)")
    return "\n".join(L)


def write_datasheet(res: dict) -> Path:
    kit = res["kit"]
    L = [f"# Cotile subsystem, {kit}: top-level bench", "",
         f"Generated by `make top KIT={kit}` (`python -m cotile.top`); every figure measured in that run "
         f"({res['cpu_s']:.0f} CPU-s of ngspice: " + ", ".join(f"{k} {v:.0f}" for k, v in res.get("cpu_by_phase_s", {}).items())
         + ").  How it works and why it is two runs: docs/top.md.", "",
         f"The subsystem netlist `top` (cotile/blocks/templates/top.sp.j2): the {res['words']} x 16 store's dout[7:0] "
         "on the oscillator's code0..7, dout[15:8] on chk0..7.  Phase 1 (`benches/top_store.cir.j2`, `top` itself, the "
         "store's simulator settings): the array powers up; the corner's calibrated code, as the word "
         "code | (~code << 8), is shifted into the serial loader, written to word 0 and read into the output latches; "
         f"the periphery goes off and the array to its retention supply ({res['v_ret']} V) while the latches hold the "
         "word.  Phase 2 (`benches/osc_tran.cir.j2`, the oscillator benches' settings): the oscillator of the same view "
         "with its code pins held at the levels phase 1 left on them.  The code comes from the two-point calibration "
         f"(codes 64 and 192) run in the same flow on the same oscillator view and corner ({res['temp']:g} C, "
         f"{res['vdd']} V).", "",
         "Checks: the loader's 16 stages after the shift; every bit of dout[15:0] after the read and at the end of the "
         "hold (dout[15:8] must be ~dout[7:0]); the ladder's bypass-switch gates inside the oscillator (code<b>_n, the "
         "code inverters' outputs) carry the code after the read and at the end; the hand-over (each level at the "
         "oscillator's pins within 5 % of VDD of a rail, under 10 mV of drift over the hold); the frequency (comparator "
         f"crossings, as the calibration measures it) within +-{res['f_trim_limit_pct']} % of 32.768 kHz (row f_trim "
         "of spec/oscillator.toml).  The oscillator's supply current (phase 2) is reported, not limited here "
         "(row i_total of the oscillator's datasheet); the store's retention leakage is the store bench's "
         "(datasheets/" + kit + "/store.md).", "",
         "Views: " + "; ".join(f"**{vn}**: oscillator {v['osc']}, store {v['store']}" for vn, v in res["views"].items()),
         ""]
    L += table(res)
    L += ["", "Two-point calibration of each view (37 C, nominal VDD):", "",
          "| view | corner | T(64) us | T(192) us | N interpolated | code |", "|---|---|---|---|---|---|"]
    for vn, rows in res["calibration"].items():
        for c, cr in rows.items():
            L.append(f"| {vn} | {c} | {_f(cr.get('t1') and cr['t1'] * 1e6, '.3f')} | {_f(cr.get('t2') and cr['t2'] * 1e6, '.3f')} | "
                     f"{_f(cr.get('n_exact'), '.1f')} | {cr.get('code', '-')}"
                     f"{'' if cr.get('in_range', True) else ' (N out of 0..255: clamped)'}"
                     f"{' (the oscillator benches run of the same deck, read again)' if cr.get('reused') else ''} |")
    f = res.get("fault")
    if f:
        r = f["run"]
        L += ["", f"Planted fault `{f['name']}` ({f['what']}, scratch netlist in `build/{kit}/faults/top/`), tt "
              f"schematic, code {r['code']}: the store reads {r.get('samples', {}).get('read', {}).get('dout', '-')} (right), "
              f"the ladder gets {r.get('samples', {}).get('read', {}).get('ladder', '-')} (expected from the crossed wires: "
              f"0x{f['ladder_code_expected']:02x}); f = {_f(r.get('f') and r['f'] / 1e3, '.3f')} kHz "
              f"({_f(r.get('err_pct'), '+.2f')} %).  Bit check: {'flags it' if f['caught_by_bits'] else 'does NOT flag it'}; "
              f"frequency check: {'flags it' if f['caught_by_f'] else 'does NOT flag it'}; fault-free run passes: "
              f"{'yes' if f['reference_passes'] else 'NO'}.  **{'CAUGHT' if f['caught'] else 'NOT CAUGHT'}**."]
    if res.get("fault_note"):
        L += ["", f"Planted fault: {res['fault_note']}"]
    listed = unmet.find(kit, "top")
    if listed:
        L += ["", "Not met or not built, listed in spec/unmet.toml (a listed row still FAILs):", ""]
        L += unmet.markdown(listed)
    if "extracted" not in res["views"]:
        L += ["", "**Not in this run: the extracted views** (the brief asks for them at tt and the two extreme "
              "corners).  " + ("SKY130 has them (`make top KIT=sky130`, long: the extracted 16 x 16 store's phase 1 "
                               "runs at a few ns per CPU-minute, docs/top.md); until they run, this page is schematic "
                               "only and the acceptance item is not met on extracted views." if kit == "sky130" else
                               "SG13G2 is not laid out yet.")]
    L += ["", f"Result: **{'PASS' if res['ok'] else 'FAIL'}**", ""]
    path = ROOT / "datasheets" / kit / "top.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))
    return path


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m cotile.top", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--kit", default="sky130")
    p.add_argument("--form", default="full", help="a form of spec/conditions.toml [top.forms] (full, ci)")
    p.add_argument("--corners", default=None, help="corners of every view (default: the form's, tt,ss,ff)")
    p.add_argument("--extracted-corners", default=None, help="corners of the extracted view (default: --corners)")
    p.add_argument("--views", default=None, help="schematic,extracted (default: every view the kit has)")
    p.add_argument("--no-fault", action="store_true")
    p.add_argument("--faults", action="store_true", help="only the planted fault (and its fault-free reference)")
    p.add_argument("--merge", action="store_true", help="keep the last run's rows that this run does not repeat")
    p.add_argument("--report", action="store_true", help="only rewrite datasheets/<kit>/top.md from the last results.json")
    p.add_argument("--words", type=int, default=None, help="store words (default: the form's, 16; 4 is the trimmed CI form)")
    a = p.parse_args(argv)
    if unknown_kit("cotile.top", a.kit):
        return 2
    try:
        if a.report:
            res = json.loads((top_dir(a.kit) / "results.json").read_text())
            say(summary(res))
            say(f"[{a.kit}] top datasheet -> {write_datasheet(res)}")
            return 0 if res["ok"] else 1
        res = run_flow(a.kit, corners=a.corners.split(",") if a.corners else None,
                       views=a.views.split(",") if a.views else None,
                       fault=not a.no_fault, fault_only=a.faults, words=a.words,
                       extracted_corners=a.extracted_corners.split(",") if a.extracted_corners else None,
                       merge=a.merge, form=a.form)
        if a.faults:
            return 0 if res["fault"] and res["fault"]["caught"] else 1
        if res["words"] == WORDS:
            say(f"[{a.kit}] top datasheet -> {write_datasheet(res)}")
        return 0 if res["ok"] else 1
    except (KitError, RuntimeError, FileNotFoundError) as e:
        print(f"cotile.top: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
