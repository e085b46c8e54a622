"""The conditions every bench runs, held against spec/conditions.toml (issue 11 item 5).

Each bench's flow runs here with ngspice replaced by a recorder (no simulation): the flow plans
and renders every deck it would run, the recorder keeps them, and the test reads the conditions
back from the deck text (`.option temp` / `.temp`, the `.lib` sections of the corner, the supply
sources, `.option seed` / `setseed` / the jitter deck's noise seed, the codes, the netlist of the
view) and holds them against the values read from spec/conditions.toml with tomllib (not through
cotile.conditions).  To let a flow reach its later stages, its result readers return fixed
stand-ins (the trimmed code 131, a worst-DRV point at snfp -15 C, passing reads): no figure is
measured or checked here.

Can fail: the oscillator spec's supply row must equal the supplies the benches run; every value
needs a reason; and with one value of the loaded spec altered (cotile.conditions.load
monkeypatched) the decks move with it, so the comparison against the file names the change
(the code reads the spec; nothing is typed twice).
"""
from __future__ import annotations

import copy
import math
import re
import tomllib
import types
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from cotile import characterise, conditions, faults, flow, mc, store, store_retention, top
from cotile.kits import KITS, get_kit
from cotile.signoff import postlayout, postlayout_osc
from cotile.sim import benches, ngspice
from cotile.views import liberty

ROOT = Path(__file__).resolve().parents[1]
SPEC = tomllib.loads((ROOT / "spec" / "conditions.toml").read_text())
STORE_SPEC = tomllib.loads((ROOT / "spec" / "store.toml").read_text())
OSC_SPEC = tomllib.loads((ROOT / "spec" / "oscillator.toml").read_text())
CODE = 131                       # the stand-in trimmed code of every corner
WORST = ("snfp", -15.0)          # the stand-in worst-DRV point of the store's cell bench


def stand_in_drv(corner, temp):
    """The stand-in DRV of the store's cell bench at a corner point (V): worst at WORST."""
    return 0.45 if (corner, temp) == WORST else 0.3


# ------------------------------------------------------------------------------ spec helpers
def volts(spec, kit_name, name):
    s = spec["supply"]
    nom, tol = s["nominal"][kit_name], s["tolerance"]
    return {"nom": nom, "min": round(nom * (1 - tol), 4), "max": round(nom * (1 + tol), 4)}[name]


def per_kit(value, kit_name):
    return value[kit_name] if isinstance(value, dict) else value


def diff(expected: list, observed: list) -> list[str]:
    """What the spec asks for and no deck runs, and what a deck runs that the spec does not ask."""
    e, o = Counter(expected), Counter(observed)
    return ([f"in the spec, not run: {k}" for k in sorted(map(repr, e - o))]
            + [f"run, not in the spec: {k}" for k in sorted(map(repr, o - e))])


# ------------------------------------------------------------------------------ deck reading
def _libs(lines):
    """(library, section) of each .lib line: the corner a deck runs.  The library is the file
    name's stem before its first dot: a one-section file (kits/sky130.section_library) is named
    <library>.<section>.<key>.lib.spice, keyed by the library it was cut from."""
    return frozenset((Path(ln.split()[1]).name.split(".")[0], ln.split()[2]) for ln in lines if ln.startswith(".lib "))


def draw_of(text: str):
    """How a Monte Carlo deck draws its process: 'die' (an include of a die library whose seed is
    the deck's .option seed), 'device' (the kit's statistical sections), None (no draw)."""
    dies = re.findall(r"^\.include \S*/pdk/die/tt_die(\d+)_\w+\.spice$", text, re.M)
    if dies:
        return "die" if [int(x) for x in dies] == list(seeds_of(text)) else f"die {dies} against seeds {seeds_of(text)}"
    return "device" if seeds_of(text) else None


def corner_of(text: str, kit) -> tuple:
    """(corner, Monte Carlo?) whose model lines the deck holds; (None, None) if none matches."""
    if draw_of(text) not in (None, "device"):
        return ("tt", True) if draw_of(text) == "die" else (None, None)   # a die library is section tt_mm
    have = _libs(text.splitlines())
    for mcs in (False, True):
        for c in kit.corners:
            base = _libs(kit.model_lines(c, mc=mcs, tc_mode="model"))
            if have in (base, base | _libs(kit.thick_model_lines(c, mc=mcs))):
                return c, mcs
    return None, None


def temps_of(text):
    return tuple(float(t) for t in re.findall(r"^(?:\.option temp=|option temp=|\.temp )(\S+)$", text, re.M))


def seeds_of(text):
    """The deck's seeds: ngspice's (`.option seed=N`, `setseed N`) and the jitter bench's noise
    seed (`* noise seed N`: the numpy draw of its noise source, cotile/sim/benches.py)."""
    return tuple(int(s) for s in re.findall(r"^(?:\.option seed=|setseed |\* noise seed )(\d+)\b", text, re.M))


def supply_of(text):
    """The main supply: (level,) of a DC source, the last level of a ramp, or the VDD of each
    segment of a segmented oscillator transient (its header)."""
    seg = re.search(r"^\* Segments \(start, VDD, code\): (.*)$", text, re.M)
    if seg:
        return tuple(float(v) for v in re.findall(r"us, (\S+) V, \d+\)", seg.group(1)))
    m = re.search(r"^V(?:vdd\w*|dd) vdd\w* 0 (.+)$", text, re.M)
    if m is None:
        return ()
    src = m.group(1)
    if src.startswith("PWL("):
        return (float(src[4:-1].split()[-1]),)
    return (float(src),)


def codes_of(text):
    seg = re.search(r"^\* Segments \(start, VDD, code\): (.*)$", text, re.M)
    if seg:
        return tuple(int(c) for c in re.findall(r"V, (\d+)\)", seg.group(1)))
    return ()


def includes_of(text):
    return re.findall(r"^\.include (\S+)$", text, re.M)


def view_of(text):
    return "extracted" if any("/pex/" in p for p in includes_of(text)) else "schematic"


# ------------------------------------------------------------------------------ the recorder
class FakeRun:
    def __init__(self, name, folder, ok):
        self.name, self.folder, self.ok = name, Path(folder), ok
        self.seconds, self.results, self.log, self.cpu, self.retried = 0.0, {}, "", 0.0, False

    def table(self, fname="wave.txt"):
        raise ngspice.SimError(f"{self.name}: not simulated (tests/test_conditions.py)")


class Recorder:
    """Stands in for ngspice: keeps every deck a flow hands over, returns unsimulated runs."""

    def __init__(self):
        self.decks, self.ok = {}, False

    def run_many(self, cases, kit, label="", timeout=0.0):
        out = {}
        for name, folder, deck in cases:
            key = name if name not in self.decks else f"{name}@{folder}"   # one name in two folders (the draws)
            assert key not in self.decks, f"two decks named {name} in {folder}"
            self.decks[key] = deck
            out[name] = FakeRun(name, folder, self.ok)
        return out

    def run_deck(self, name, folder, deck, kit, timeout=0.0):
        return self.run_many([(name, folder, deck)], kit)[name]

    def take(self):
        d, self.decks = self.decks, {}
        return d


def fake_comp(kit_name, build):
    kit = get_kit(kit_name)
    b = build / kit_name
    (b / "netlist").mkdir(parents=True, exist_ok=True)
    (b / "netlist" / "osc.sp").write_text("* stand-in signed-off netlist (the run fingerprints it)\n")
    ctx = benches.Ctx(kit=kit, build=b, netlist=b / "netlist" / "osc_bench.sp", netlist_split=b / "netlist" / "osc_split.sp",
                      tc_mode="model", netlist_signoff=b / "netlist" / "osc.sp")
    design = types.SimpleNamespace(to_dict=lambda: {}, predictions=dict(v_ref_mV=151.2, t_ramp_us=13.85, tc_f_ppm=3.7))
    return dict(ctx=ctx, design=design, info={})


@pytest.fixture
def rec(monkeypatch, tmp_path):
    """ngspice replaced by a Recorder; result readers return stand-ins so each flow goes on."""
    r = Recorder()
    monkeypatch.setattr(ngspice, "run_many", r.run_many)
    monkeypatch.setattr(ngspice, "run_deck", r.run_deck)
    build = tmp_path / "build"
    monkeypatch.setattr(flow, "compile_kit", lambda kit_name, *args, **kw: fake_comp(kit_name, build))
    monkeypatch.setattr(flow, "build_dir", lambda kit_name: build / kit_name)
    monkeypatch.setattr(store, "store_dir", lambda kit_name: build / kit_name / "store")
    # the oscillator run draws its layout (laid-out kits, for the area row): not a bench, no conditions
    monkeypatch.setattr(characterise.signoff_flow, "layout", lambda *a, **kw: {})
    # oscillator: every corner trims to CODE; a noise density for the jitter bench
    monkeypatch.setattr(characterise, "_cal_result", lambda run, plan: dict(
        ok=True, code=CODE, n_exact=CODE + 0.2, in_range=True, t1=14e-6, t2=16e-6, t_rc=12e-6, t_delay=3e-6,
        calib_margin=[0.2, 0.3]))
    monkeypatch.setattr(benches, "input_noise_density", lambda run, f_lo=1e3, f_hi=1e6: 2e-7)
    # Monte Carlo: a straight ladder, a small offset
    monkeypatch.setattr(mc, "parse_ladder", lambda run, n: [2.48e6 + 20e3 * np.arange(256) for _ in range(n)])
    monkeypatch.setattr(postlayout, "read_r", lambda run, codes: {f"r_{n}": 2.48e6 + 20e3 * n for n in codes})

    def offsets(run, n, lim):
        t = mc.offset_temps()
        return [dict(mc.offset_figures({x: 0.15 for x in t}, {x: 0.151 for x in t}, lim["ramp_share"]),
                     offset=dict(ok=True, gain_ok=True), gain={str(x): 1e4 for x in t}) for _ in range(n)]
    monkeypatch.setattr(mc, "parse_offset", offsets)

    # store: the worst-DRV point at WORST, every read passing
    def read_cell(runs, name, kit, temp, sweep=None, vdd=None):
        drv = stand_in_drv(name.split("_")[1], temp)
        v_ret = STORE_SPEC["design"][kit.name]["v_ret"]
        return dict(drv=drv, drv_fails_at=round(drv - 0.05, 4), snm_drv=0.01, snm_nom=0.2, leak_nom=1e-12,
                    leak_ret={v_ret: 1e-12}, held={v_ret: True}, states_ok=True, leak_rail=dict(cell=1e-12, rbl=1e-12))
    monkeypatch.setattr(store, "read_cell", read_cell)
    monkeypatch.setattr(store, "read_leak", lambda run, points, cells, corner, n: dict(ok=True, temps={
        f"{t:g}": {m: dict(vdd=1e-9, p=1e-9, cell=1e-9, total=3e-9, held=True) for m in ("awake", "ret")}
        for t, _ in points}))
    monkeypatch.setattr(store, "read_pattern", lambda run, st, bits, vdd: dict(ok=True, errors=0, reads=[]))
    monkeypatch.setattr(store, "read_loader", lambda run, st, bits, vdd: dict(ok=True, errors=0))
    monkeypatch.setattr(store_retention, "read_retention", lambda run, st: dict(ok=True, supplies={}, cpu_s=0.0))
    monkeypatch.setattr(liberty, "read_lib", lambda run, st, vdd, fails_at=None: dict(
        {name: 0.1e-9 for name in liberty.CONSTRAINTS.values()}, captures=[],
        **{k: 0.3e-9 for k in ("clk_out_rise", "clk_out_fall", "out_trans_rise", "out_trans_fall")}))
    monkeypatch.setattr(liberty, "read_periphery", lambda run, temp: (1e-10, 1e-9))

    # top level: the extracted views as netlists under build/<kit>/pex; phase 1 hands the code over
    def extracted_view(kit, comp):
        pex = build / kit.name / "pex"
        ctx = benches.Ctx(kit, build / kit.name, pex / "osc_pex.spice", comp["ctx"].netlist_split, "model")
        return top.View("extracted", pex / "osc_pex.spice", lambda words: pex / f"store_{words}x16_extracted.sp", ctx,
                        "xtop.xosc.code{}_n", "xtop.xstore.sq{}", "extracted", "extracted")
    monkeypatch.setattr(top, "extracted_view", extracted_view)
    monkeypatch.setattr(top, "evaluate_store", lambda run, meta, view, vdd: dict(
        ok=True, bits_ok=True, samples={}, levels=[vdd * ((meta["code"] >> b) & 1) for b in range(8)]))
    monkeypatch.setattr(top, "evaluate_osc", lambda run, vdd, limit, settle=1: dict(ok=True, f=32768.0, f_ok=True))
    monkeypatch.setattr(top, "summary", lambda res: "")
    # post-layout: the two codes bracket the target period
    monkeypatch.setattr(postlayout_osc, "_period_current",
                        lambda run, vdd, settle=1: (25e-6 if "code64" in run.name else 35e-6 if "code192" in run.name else 30.5e-6, 1e-7, 10))
    monkeypatch.setattr(postlayout_osc, "_split", lambda run, vdd, settle=1: dict(t_ramp=1e-5, t_delay=3e-6))
    monkeypatch.setattr(postlayout_osc, "write_datasheet", lambda kit, build, root: None)
    r.build = build
    return r


# ------------------------------------------------------------------------------ the benches
# Each bench: flow(rec, kit_name, form) runs the flow and returns its decks; check(spec,
# kit_name, form, decks) returns every difference between the decks and `spec`.
def osc_flow(rec, kit_name, form):
    characterise.run(kit_name, form=form)
    return rec.take()


def osc_observed(kit, decks, kinds=None):
    out = []
    for name, text in decks.items():
        kind = name.split("_")[0]
        if kinds and kind not in kinds:
            continue
        corner, _ = corner_of(text, kit)
        (temp,) = temps_of(text) or (None,)
        out.append((kind, corner, temp, supply_of(text), codes_of(text) if kind == "cal" else (), seeds_of(text)))
    return out


def osc_check(spec, kit_name, form, decks):
    kit = get_kit(kit_name)
    osc, F = spec["oscillator"], spec["oscillator"]["forms"][form]
    V = lambda n: volts(spec, kit_name, n)
    typ, t_trim, nom = osc["typical_corner"], osc["trim_temp"], V("nom")
    e = [("nominal", typ, t_trim, (nom,), (), ()), ("noise", typ, t_trim, (nom,), (), ()),
         ("jitter", typ, t_trim, (nom,), (), (osc["noise_seed"],)), ("enable", typ, t_trim, (nom,), (), ())]
    e += [("cal", c, t_trim, (nom, nom), tuple(osc["cal_codes"]), ()) for c in F["corners"]]
    e += [("startup", p["corner"], p["temp"], (V(p["supply"]),), (), ()) for p in osc["startup"]]
    for c in F["corners"]:
        if c in F["grid_corners"]:
            pts = [(t, osc["pvt_supplies"]) for t in osc["pvt_temps"]]
        else:
            pts = [(p["temp"], p["supplies"]) for p in osc["pvt_box"]]
        e += [("pvt", c, t, tuple(V(n) for n in sup), (), ()) for t, sup in pts]
        e += [("itemp", c, t, (nom,), (), ()) for t in osc["current_temps"]]
    if F["extras"]:
        e += [("tcmode", typ, t, (nom,), (), ()) for _ in kit.tc_modes[1:] for t in osc["pvt_temps"]]
    return diff(e, osc_observed(kit, decks))


def faults_flow(rec, kit_name, form):
    """The planted faults' typical calibration (cotile/faults.py): the oscillator's PVT grid."""
    faults._calibration_typ(dict(cache={}, kit=kit_name, comp=flow.compile_kit(kit_name)), "comp")
    return rec.take()


def faults_check(spec, kit_name, form, decks):
    osc = spec["oscillator"]
    V = lambda n: volts(spec, kit_name, n)
    typ, t_trim, nom = osc["typical_corner"], osc["trim_temp"], V("nom")
    e = [("cal", typ, t_trim, (nom, nom), tuple(osc["cal_codes"]), ())]
    e += [("pvt", typ, t, tuple(V(n) for n in osc["pvt_supplies"]), (), ()) for t in osc["pvt_temps"]]
    return diff(e, osc_observed(get_kit(kit_name), decks))


def mc_flow(rec, kit_name, form):
    args = mc.form_args(kit_name, form)
    for i, d in enumerate(mc.form_draws(kit_name, form)):
        mc.run_mc(kit_name, comp=flow.compile_kit(kit_name), out_dir=rec.build / kit_name / f"mc_{form}" / d,
                  write_views=False, draw=d, **dict(args, with_typical=args["with_typical"] and i == 0))
    return rec.take()


def mc_check(spec, kit_name, form, decks):
    kit = get_kit(kit_name)
    m, F, osc = spec["mc"], spec["mc"]["forms"][form], spec["oscillator"]
    V = lambda n: volts(spec, kit_name, n)
    nom = V("nom")
    n = F["samples"]
    n_ladder = per_kit(F.get("ladder", n), kit_name)
    n_tran = per_kit(F.get("transients", n), kit_name)
    s0 = m["seed0"]
    e = []
    for i, draw in enumerate(per_kit(F.get("draws", m["draws"]), kit_name)):
        for c in range(math.ceil(n / m["chunk"])):
            e.append(("offset", m["corner"], True, draw, tuple(m["offset_temps"]), (nom,), (s0 + c,),
                      min(m["chunk"], n - c * m["chunk"])))
        lc = m["ladder_chunk"]
        for c in range(math.ceil(n_ladder / lc)):
            e.append(("ladder", m["corner"], True, draw, (m["ladder_temp"],), (nom,), (s0 + m["ladder_seed_offset"] + c,),
                      min(lc, n_ladder - c * lc)))
        if F["typical"] and i == 0:        # the typical circuit once, with the first draw
            e += [("offset", m["corner"], False, None, tuple(m["offset_temps"]), (nom,), (), 1),
                  ("ladder", m["corner"], False, None, (m["ladder_temp"],), (nom,), (), 1)]
        for s in range(s0, s0 + n_tran):
            e.append(("cal", m["corner"], True, draw, (osc["trim_temp"],), (nom, nom), (s,), tuple(osc["cal_codes"])))
            e += [("pvt", m["corner"], True, draw, (t,), tuple(V(x) for x in m["cal_supplies"]), (s,), ())
                  for t in F.get("cal_temps", m["cal_temps"])]
    o = []
    for name, text in decks.items():
        kind = name.split("_")[0]
        corner, mcs = corner_of(text, kit)
        extra = (codes_of(text) if kind == "cal" else () if kind == "pvt"
                 else len(re.findall(r"^X[fr]\d+ ", text, re.M)))
        o.append((kind, corner, mcs, draw_of(text), temps_of(text), supply_of(text), seeds_of(text), extra))
    return diff(e, o)


def store_flow(rec, kit_name, form):
    if form == "faults":
        store.plant_faults(kit_name, build=rec.build / kit_name / "store_faults")
    else:
        store.run_flow(kit_name, form=form, build=rec.build / kit_name / f"store_{form}")
    return rec.take()


def _sweep(spec_sweep, nom):
    n = int(round((spec_sweep["stop"] - spec_sweep["start"]) / spec_sweep["step"]))
    return tuple(round(spec_sweep["start"] + k * spec_sweep["step"], 4) for k in range(n + 1)) + (nom,)


def store_check(spec, kit_name, form, decks):
    kit = get_kit(kit_name)
    s = spec["store"]
    V = lambda n: volts(spec, kit_name, n)
    nom, v_ret = V("nom"), STORE_SPEC["design"][kit_name]["v_ret"]
    at = lambda p: (WORST[0] if p["corner"] == "worst" else p["corner"], WORST[1] if p["temp"] == "worst" else p["temp"])
    e = []
    if form == "faults":
        e += [("pattern", *at(s["fault"]), nom, (v_ret,), ())] * 2
    else:
        F = s["forms"][form]
        g = s["drv_sweep"]
        for c in s["corners"]:
            e += [("butterfly", c, False, tuple(s["temps"]), _sweep(g, nom), ()),
                  ("leak", c, False, tuple(s["temps"]), (nom, g["start"], g["step"]), ())]
        e += [("butterfly", WORST[0], True, (WORST[1],), _sweep(s["mc_sweep"], nom), (k,))
              for k in range(s["mc_seed0"], s["mc_seed0"] + F["mc_samples"])]
        ret = dict.fromkeys((*at(p), k) for p in F["retention"] for k in p["seeds"])
        e += [("retention", c, t, nom, (v_ret, s["control_supply"]), (k,)) for c, t, k in ret]
        e += [("leak", c, tuple(F["leak_temps"]), nom) for c in F["leak_corners"]]
        e += [("loader", p["corner"], p["temp"], V(p["supply"])) for p in F["loader"]]
        e += [("pattern", p["group"], *at(p), nom, v_ret) for p in F["patterns"]]
        # the planted fault: held at v_ret between write and read, or (fault_hold false) not held
        e += [("planted", *at(s["fault"]), nom, v_ret if F["fault_hold"] else None)]
        if F["pattern_control"]:
            e += [("control", *at(s["control"]), nom, s["control_supply"])]
        # the transient hold at each stated DRV (nominal devices): the worst point or every point
        pts = [WORST] if F["drv_hold"] == "worst" else [(c, t) for c in s["corners"] for t in s["temps"]]
        e += [("drvhold", c, False, t, nom, (stand_in_drv(c, t),), ()) for c, t in pts]
    groups = sorted({p["group"] for f in s["forms"].values() for p in f["patterns"]}, key=len, reverse=True)
    o = []
    for name, text in decks.items():
        corner, mcs = corner_of(text, kit)
        (temp,) = temps_of(text)[:1] or (None,)
        ret = re.search(r"retention supply (\S+) V\.", text)
        ret = float(ret.group(1)) if ret else None
        if form == "faults":
            o.append(("pattern", corner, temp, supply_of(text)[0], (ret,), ()))
        elif ":" in name:
            part = name.split(":")[1]
            if part == "butterfly":
                sweep = tuple(dict.fromkeys(float(v) for v in re.findall(r"^\* -- array supply (\S+) V", text, re.M)))
            else:
                sweep = tuple(map(float, re.search(r"^dc Vs (\S+) (\S+) -(\S+)$", text, re.M).groups()))
            o.append((part, corner, mcs, temps_of(text), sweep, seeds_of(text)))
        elif name.startswith("ret_"):
            held = re.search(r"hold at ([^V]+) V for", text).group(1)
            o.append(("retention", corner, temp, float(re.search(r"written through its write port at (\S+) V", text).group(1)),
                      tuple(float(v) for v in held.split(", ")), seeds_of(text)))
        elif name.startswith("drvhold_"):
            held = re.search(r"hold at ([^V]+) V for", text).group(1)
            o.append(("drvhold", corner, mcs, temp, float(re.search(r"written through its write port at (\S+) V", text).group(1)),
                      tuple(float(v) for v in held.split(", ")), seeds_of(text)))
        elif name.startswith("leak_"):
            o.append(("leak", corner, temps_of(text), supply_of(text)[0]))
        elif name.startswith("loader_"):
            o.append(("loader", corner, temp, supply_of(text)[0]))
        elif name.startswith("pattern_"):
            g = next((g for g in groups if name.startswith(f"pattern_{g}_")), None)
            o.append(("pattern", g, corner, temp, supply_of(text)[0], ret))
        else:
            o.append((name.split("_")[0], corner, temp, supply_of(text)[0], ret))
    return diff(e, o)


def top_flow(rec, kit_name, form):
    top.run_flow(kit_name, form=form)
    return rec.take()


def top_check(spec, kit_name, form, decks):
    kit = get_kit(kit_name)
    F, osc = spec["top"]["forms"][form], spec["oscillator"]
    nom, t_trim = volts(spec, kit_name, "nom"), osc["trim_temp"]
    e = []
    pairs = [(v["view"], c) for v in F["views"] if kit_name in v["kits"] for c in v["corners"]]
    for view, c in pairs:
        e += [("cal", view, c, t_trim, (nom, nom), tuple(osc["cal_codes"]), None),
              ("top", view, c, t_trim, (nom,), (), F["words"]), ("osc", view, c, t_trim, (nom,), (), None)]
    fv, fc = F["fault"]["view"], F["fault"]["corner"]
    if (fv, fc) in pairs:
        e += [("fault", fv, fc, t_trim, (nom,), (), F["words"]), ("fault_osc", fv, fc, t_trim, (nom,), (), None)]
    o = []
    for name, text in decks.items():
        kind = name.split("_")[0] + ("_osc" if name.startswith("fault") and name.endswith("_osc") else "")
        kind = "osc" if kind == "top" and name.endswith("_osc") else kind
        words = re.findall(r"store_(\d+)x16", " ".join(includes_of(text)))
        o.append((kind, view_of(text), corner_of(text, kit)[0], temps_of(text)[0], supply_of(text),
                  codes_of(text) if kind == "cal" else (), int(words[0]) if kind in ("top", "fault") and words else None))
    return diff(e, o)


def postlayout_flow(rec, kit_name, form):
    kit = get_kit(kit_name)
    b = rec.build / kit_name
    (b / "signoff").mkdir(parents=True, exist_ok=True)
    rec.ok = True
    postlayout_osc.run(kit, b, b / "pex" / "osc_pex.spice", ROOT, say=lambda s: None)
    postlayout.run(kit, b, b / "pex" / "rref_pex.spice", b / "netlist" / "rref.sp", b / "signoff")
    rec.ok = False
    return rec.take()


def postlayout_check(spec, kit_name, form, decks):
    kit = get_kit(kit_name)
    p, osc = spec["postlayout"], spec["oscillator"]
    nom, t_trim = volts(spec, kit_name, "nom"), osc["trim_temp"]
    e = [("cal", v["view"], c, (t_trim,), (nom,), (n,)) for v in p["views"] for c in v["corners"] for n in osc["cal_codes"]]
    e += [("trim", "extracted", c, (t_trim,), (nom,), ()) for v in p["views"] if v["view"] == "extracted"
          for c in v["corners"]]
    r = p["rref"]
    e += [("rref", v, r["corner"], (r["temp"],), (nom,), tuple(r["codes"])) for v in ("schematic", "extracted")]
    o = []
    for name, text in decks.items():
        corner = corner_of(text, kit)[0]
        if name in ("schematic", "extracted"):
            o.append(("rref", name, corner, temps_of(text), supply_of(text),
                      tuple(int(n) for n in re.findall(r"^echo RESULT r_(\d+) ", text, re.M))))
        else:
            code = int(re.search(r"^\* VDD \S+ V, code (\d+),", text, re.M).group(1))
            trim = name.endswith("_trim")      # its code is the interpolated one
            o.append(("trim" if trim else "cal", view_of(text), corner, temps_of(text), supply_of(text),
                      () if trim else (code,)))
    return diff(e, o)


def liberty_flow(rec, kit_name, form):
    liberty.characterise(kit_name)
    return rec.take()


def liberty_check(spec, kit_name, form, decks):
    """Each point of [liberty]: the coarse and the fine serial-interface deck and the periphery
    leakage deck at its corner, temperature and supply, the two cell-bench parts at its corner
    and temperature (their supply sweep is the cell bench's)."""
    kit = get_kit(kit_name)
    e = []
    for p in spec["liberty"]["points"]:
        v = volts(spec, kit_name, p["supply"])
        e += [("lib", p["corner"], (p["temp"],), v)] * 2 + [("leak", p["corner"], (p["temp"],), v)]
        e += [("cell", p["corner"], (p["temp"],), None)] * 2
    o = [("cell" if ":" in n else n.split("_")[0], corner_of(t, kit)[0], temps_of(t), None if ":" in n else supply_of(t)[0])
         for n, t in decks.items()]
    return diff(e, o)


def liberty_check_flow(rec, kit_name, form):
    """The independent check's decks of every committed library (planned, not run)."""
    from cotile.views import liberty_check
    decks = {}
    for p in liberty_check.conditions.section("liberty")["points"]:
        lib = liberty_check.entries(liberty.lib_path(kit_name, p["corner"]).read_text())
        for name, folder, deck in liberty_check.check_cases(kit_name, p["corner"], lib, rec.build / "check"):
            decks[name] = deck
    return decks


def liberty_check_check(spec, kit_name, form, decks):
    kit = get_kit(kit_name)
    e = [(part, p["corner"], (p["temp"],), volts(spec, kit_name, p["supply"]))
         for p in spec["liberty"]["points"] for part in ("leak", "timing")]
    o = [(n.rsplit("_", 1)[1], corner_of(t, kit)[0], temps_of(t), supply_of(t)[0]) for n, t in decks.items()]
    return diff(e, o)


BENCHES = {
    "oscillator": (osc_flow, osc_check, ("ci", "short", "full")),
    "faults": (faults_flow, faults_check, ("typical",)),
    "mc": (mc_flow, mc_check, ("ci", "short", "long")),
    "store": (store_flow, store_check, ("ci", "short", "long", "faults")),
    "top": (top_flow, top_check, ("ci", "full")),
    "postlayout": (postlayout_flow, postlayout_check, ("full",)),
    "liberty": (liberty_flow, liberty_check, ("full",)),
    "liberty_check": (liberty_check_flow, liberty_check_check, ("ci",)),
}
CASES = [(b, f, k) for b, (_, _, forms) in BENCHES.items() for f in forms for k in KITS]


# ------------------------------------------------------------------------------ the tests
@pytest.mark.parametrize("bench,form,kit_name", CASES)
def test_the_decks_run_the_spec_conditions(rec, bench, form, kit_name):
    flow_, check, _ = BENCHES[bench]
    decks = flow_(rec, kit_name, form)
    assert decks, f"{bench} {form}: no deck planned"
    assert check(SPEC, kit_name, form, decks) == []


def _set(spec, path, value):
    node = spec
    for k in path[:-1]:
        node = node[k]
    assert path[-1] in node if isinstance(node, dict) else path[-1] < len(node), path
    node[path[-1]] = value


# one value of the loaded spec altered: the decks follow it and the file no longer matches them
ALTERED = [
    ("oscillator", "ci", ("oscillator", "trim_temp"), 38.0),
    ("oscillator", "ci", ("oscillator", "pvt_box", 0, "temp"), 21.0),
    ("oscillator", "short", ("oscillator", "forms", "short", "corners"), ["tt", "ss"]),
    ("oscillator", "full", ("oscillator", "startup", 2, "corner"), "fnsp"),
    ("oscillator", "ci", ("oscillator", "noise_seed"), 2),
    ("oscillator", "ci", ("supply", "nominal", "sky130"), 1.85),
    ("faults", "typical", ("oscillator", "pvt_supplies"), ["nom", "max", "min"]),
    ("mc", "ci", ("mc", "seed0"), 2),
    ("mc", "ci", ("mc", "forms", "ci", "ladder", "sky130"), 4),
    ("mc", "short", ("mc", "draws", "sky130"), ["device"]),
    ("mc", "short", ("mc", "cal_temps"), [20.0, 41.0]),
    ("mc", "long", ("mc", "forms", "long", "transients"), 49),
    ("store", "ci", ("store", "temps"), [-15.0, 27.0, 50.0]),
    ("store", "short", ("store", "forms", "short", "retention", 0, "seeds"), [1, 2]),
    ("store", "ci", ("store", "forms", "ci", "drv_hold"), "all"),
    ("store", "long", ("store", "forms", "long", "loader", 1, "supply"), "max"),
    ("store", "ci", ("store", "control_supply"), 0.06),
    ("store", "ci", ("store", "forms", "ci", "fault_hold"), True),
    ("store", "faults", ("store", "fault", "temp"), 28.0),
    ("top", "full", ("top", "forms", "full", "views", 1, "corners"), ["tt", "ss"]),
    ("top", "ci", ("top", "forms", "ci", "words"), 8),
    ("postlayout", "full", ("postlayout", "views", 0, "corners"), ["tt"]),
    ("postlayout", "full", ("postlayout", "rref", "temp"), 30.0),
    ("liberty", "full", ("liberty", "points", 1, "temp"), -10.0),
    ("liberty", "full", ("liberty", "points", 2, "supply"), "nom"),
    ("liberty_check", "ci", ("liberty", "points", 1, "supply"), "nom"),
    ("liberty_check", "ci", ("liberty", "points", 0, "temp"), 25.0),
]


@pytest.mark.parametrize("bench,form,path,value", ALTERED, ids=["-".join(map(str, a[2])) for a in ALTERED])
def test_an_altered_spec_value_moves_the_decks_and_fails_the_check(rec, monkeypatch, bench, form, path, value):
    flow_, check, _ = BENCHES[bench]
    altered = copy.deepcopy(conditions.load())
    _set(altered, list(path), value)
    monkeypatch.setattr(conditions, "load", lambda: altered)
    decks = flow_(rec, "sky130", form)
    assert check(SPEC, "sky130", form, decks) != [], f"{path} = {value!r} went unseen"
    assert check(altered, "sky130", form, decks) == [], "the decks do not follow the altered value"


def supply_row_mismatches(kit_name) -> list[str]:
    """The supply edges the benches run (the kit's, from the loaded spec) against the limit row
    of spec/oscillator.toml ("all benches run at its edges")."""
    row = next(r for r in OSC_SPEC["row"] if r["id"] == "supply")[kit_name]
    kit = get_kit(kit_name)
    return [f"{kit_name} VDD {k}: benches run {v} V, spec/oscillator.toml supply row {row[k]} V"
            for k, v in (("min", kit.vdd_min), ("max", kit.vdd_max)) if v != row[k]]


@pytest.mark.parametrize("kit_name", KITS)
def test_supplies_agree_with_the_oscillator_supply_row(kit_name):
    assert supply_row_mismatches(kit_name) == []
    kit = get_kit(kit_name)
    assert (kit.vdd_min, kit.vdd_nom, kit.vdd_max) == tuple(volts(SPEC, kit_name, n) for n in ("min", "nom", "max"))


@pytest.mark.parametrize("key,value", [("tolerance", 0.09), ("nominal", {"sky130": 1.9, "sg13g2": 1.2})])
def test_a_supply_off_the_oscillator_row_fails(monkeypatch, key, value):
    altered = copy.deepcopy(conditions.load())
    altered["supply"][key] = value
    monkeypatch.setattr(conditions, "load", lambda: altered)
    assert supply_row_mismatches("sky130") != []


def _valued(table: dict):
    """Keys of a table that hold conditions (not forms, reasons or lists of tables)."""
    return {k for k, v in table.items() if k not in ("forms", "why")
            and not (isinstance(v, list) and v and all(isinstance(x, dict) and "why" in x for x in v))}


def _reasons_missing(spec: dict) -> list[str]:
    out = []

    def one_line(text, where):
        if not (isinstance(text, str) and text.strip() and "\n" not in text):
            out.append(f"{where}: no one-line reason")

    for name, table in spec.items():
        keys = _valued(table)
        if keys:
            why = table.get("why", {})
            for k in keys:
                one_line(why.get(k), f"[{name}] {k}")
            out += [f"[{name}.why] {k}: reason of no value" for k in set(why) - keys]
        for k, v in table.items():
            if isinstance(v, list) and v and all(isinstance(x, dict) and "why" in x for x in v):
                for i, x in enumerate(v):
                    one_line(x["why"], f"[[{name}.{k}]] {i}")
        for f, form in table.get("forms", {}).items():
            one_line(form.get("why"), f"[{name}.forms.{f}]")
    return out


def test_every_condition_has_a_one_line_reason():
    assert _reasons_missing(SPEC) == []


def test_a_condition_without_a_reason_is_found():
    spec = copy.deepcopy(SPEC)
    spec["mc"]["seed1"] = 1
    del spec["oscillator"]["why"]["trim_temp"]
    spec["store"]["forms"]["ci"]["why"] = "two\nlines"
    assert len(_reasons_missing(spec)) == 3


def _corners_named(node, key=""):
    if isinstance(node, dict):
        return {c for k, v in node.items() if k != "why" for c in _corners_named(v, k)}
    if isinstance(node, list):
        return {c for v in node for c in _corners_named(v, key)}
    return {node} if key in ("corner", "corners", "grid_corners", "leak_corners", "typical_corner") else set()


def test_named_corners_exist_in_every_kit():
    """A corner the spec names is one the kits' models have (cotile/kits/<kit>.py)."""
    names = _corners_named(SPEC) - {"worst"}
    assert names >= {"tt", "ss", "ff", "snfp", "fnsp"}
    for k in KITS:
        assert names <= set(get_kit(k).corners), names - set(get_kit(k).corners)


def test_a_corner_no_kit_has_is_refused(monkeypatch):
    altered = copy.deepcopy(conditions.load())
    altered["oscillator"]["forms"]["ci"]["corners"] = ["tt", "xx"]
    monkeypatch.setattr(conditions, "load", lambda: altered)
    with pytest.raises(conditions.ConditionsError):
        characterise.corner_set(get_kit("sky130"), form="ci")
