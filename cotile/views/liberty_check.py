"""An independent check of the store's Liberty views (issue 36).

    python -m cotile.views.liberty_check --kit sky130 [--corners tt,ss,ff]

Every entry of a committed library views/store_<kit>_<corner>.lib is read back with a Liberty
reader of its own (`read_library`, not the characteriser's parse_lib) and held against a
simulation of its own, at the library's point of spec/conditions.toml [liberty] (corner,
temperature, supply) and at the table point its header states (input edge, sdout load):

- benches/store_lib_check_leak.cir.j2, the 16 x 16 store: leakage per rail with every cell
  holding 0 and with every cell holding 1 (one operating point), the input charge of sdin and
  sclk over one rising edge (C = Q / VDD);
- benches/store_lib_check_timing.cir.j2, the periphery of the product's smallest store (2 x 8:
  the same loader stage, sdout buffer and loads, 8 stages): clock to sdout and its 20-80 %
  transition for each edge, and each setup/hold constraint tried at two points of its own, the
  library's value + TOL_CONSTRAINT (must pass: the right value captured, clock-to-q at most
  10 % above the far-data reference) and the value - FINE_STEP - TOL_CONSTRAINT (must fail).

Every reading is an ngspice .meas of those decks; the characteriser (cotile/views/liberty.py,
benches/store_lib.cir.j2, store_leak, store_cell) plays no part in it.  The tolerances (below)
are set so that a factor of 2, a rise/fall swap where the two differ by more than twice the
tolerance, and the better leakage state in place of the worse one where the two differ as much,
all fail; tests/test_store_liberty.py plants each on copies of the committed libraries.

Stored readings.  The two decks of all six libraries cost about 13 CPU-min (2026-12-17), more
than make test's budget leaves for them.  So `--write` keeps each library's readings in
tests/cases/liberty_check/<kit>_<corner>.json with what they were read from: the library's
sha256 and each deck's fingerprint (the deck as rendered, its folder and the repository's path
replaced by names, and every netlist it includes from its folder).  make test compares every
entry of every library with those readings, uses them only where the committed library and the
decks the product renders now are the ones they were read from (`stored`: anything else fails,
naming the command that re-reads them), and re-runs one deck of each kit (tt, the timing deck)
to hold the stored readings to what the check simulates today.
"""
from __future__ import annotations

import argparse
import datetime
import hashlib
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import conditions
from ..kits import get_kit, unknown_kit
from ..sim import benches, ngspice

ROOT = Path(__file__).resolve().parents[2]

# ---- tolerances (each with its reason; the readings they were set on: docs/store.md, "Liberty view")
TOL_DELAY = 0.03         # clock to sdout, relative: the two benches agree to < 1 % (2026-12-17)
TOL_TRANSITION = 0.05    # sdout 20-80 %, relative: < 3 % between the benches (integration steps)
TOL_CAP = 0.10           # pin C = Q / VDD, relative: the charge windows differ (data activity)
TOL_LEAK = 0.10          # per rail, relative: composed (characteriser) against whole-store (here)
LEAK_FLOOR = 1e-12       # A: below ngspice's abstol (1 pA) a current is not resolved; entries
                         # under it are held to +-LEAK_FLOOR instead
TOL_CONSTRAINT = 4e-12   # s: the two benches' constraints agree to a few ps
FINE_STEP = 2e-12        # s: the characteriser's fine sweep step (liberty.FINE): the true
                         # constraint lies in (value - FINE_STEP, value]
PUSHOUT = 0.10           # the push-out criterion the header states (the check reads it back)

# ---- the check's own stimulus
PERIOD = 4e-9            # sclk period of the timing deck (the characteriser runs 6 ns)
T_RST = 0.5e-9           # loader reset: low from here for 1 ns
CAP_WINDOW = 0.8e-9      # charge window after an input edge
T_MAX = 0.5e-9           # max step of the timing deck (edges set their own steps at trtol 1)
T_MAX_CAP = 20e-12       # max step of the charge transient (trapezoidal currents ring at big steps)
ARC_STEP = 10e-12        # simulator points forced this close after every reference and test edge
ARC_WINDOW = 1.0e-9      # (EDGE_WINDOW) and the two sdout edges (ARC_WINDOW): what is read there has
EDGE_WINDOW = 0.6e-9     # converged.  At the 50 ps max step alone, against the same deck at 5 ps
                         # everywhere (sky130 tt, 2026-12-17): sdout transitions 2-6 % long, and a
                         # clock-to-q near the setup or hold limit 3-11 % short (the push-out that
                         # decides a constraint: a hold read 0.7 % where it is 12 %)
TIMING_ORG = (2, 8)      # words x bits of the timing deck's store


class LibertyError(ValueError):
    """A library the check cannot read: a group or entry missing, or a value unparsed."""


# ----------------------------------------------------------------------------- Liberty reader
@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)       # simple attributes: name -> text
    complex: list = field(default_factory=list)     # (name, [args]) complex attributes
    groups: list = field(default_factory=list)

    def find(self, kind: str, arg: str | None = None) -> list:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]


_TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


def _tokens(text: str):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\n", " ", text)
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise LibertyError(f"unparsed text at {text[pos:pos + 40]!r}")
            return
        pos = m.end()
        tok = next(x for x in m.groups() if x is not None)
        yield tok


def parse_liberty(text: str) -> Group:
    """The group tree of a Liberty text (attributes as text, strings unquoted)."""
    toks = list(_tokens(text))
    i = 0

    def group(kind, args):
        nonlocal i
        g = Group(kind, args)
        while i < len(toks):
            t = toks[i]
            if t == "}":
                i += 1
                return g
            name = t
            i += 1
            if i >= len(toks):
                raise LibertyError(f"text ends after {name!r}")
            if toks[i] == ":":
                i += 1
                val = []
                while i < len(toks) and toks[i] not in (";", "}"):
                    val.append(toks[i].strip('"'))
                    i += 1
                if i < len(toks) and toks[i] == ";":
                    i += 1
                g.attrs[name] = " ".join(val)
            elif toks[i] == "(":
                i += 1
                args_ = []
                while i < len(toks) and toks[i] != ")":
                    if toks[i] != ",":
                        args_.append(toks[i].strip('"'))
                    i += 1
                i += 1
                if i < len(toks) and toks[i] == "{":
                    i += 1
                    g.groups.append(group(name, args_))
                else:
                    if i < len(toks) and toks[i] == ";":
                        i += 1
                    g.complex.append((name, args_))
            else:
                raise LibertyError(f"unexpected {toks[i]!r} after {name!r}")
        if kind != "<top>":
            raise LibertyError(f"group {kind} ({', '.join(args)}) not closed")
        return g

    top = group("<top>", [])
    libs = top.find("library")
    if len(libs) != 1:
        raise LibertyError(f"{len(libs)} library groups")
    return libs[0]


def _num(text, what):
    try:
        x = float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: {text!r} is not a number") from None
    if x != x or x in (float("inf"), float("-inf")):
        raise LibertyError(f"{what}: {text!r} is not a finite number")
    return x


def read_library(text: str) -> dict:
    """Every entry the check holds, in SI units (s, F, W, V, C), from a library's text; raises
    LibertyError naming what is missing."""
    lib = parse_liberty(text)
    units = {"time_unit": {"1ns": 1e-9, "1ps": 1e-12}, "leakage_power_unit": {"1nW": 1e-9, "1pW": 1e-12, "1uW": 1e-6}}
    scale = {}
    for k, table in units.items():
        if lib.attrs.get(k) not in table:
            raise LibertyError(f"{k} {lib.attrs.get(k)!r}: the check reads {', '.join(table)}")
        scale[k] = table[lib.attrs[k]]
    cap = [a for n, a in lib.complex if n == "capacitive_load_unit"]
    if not cap or cap[0][1].lower() != "pf":
        raise LibertyError(f"capacitive_load_unit {cap}: the check reads pf")
    c_unit = _num(cap[0][0], "capacitive_load_unit") * 1e-12
    out = {}
    ops = lib.find("operating_conditions")
    if len(ops) != 1:
        raise LibertyError(f"{len(ops)} operating_conditions groups")
    op = ops[0]
    out["corner"] = op.args[0] if op.args else None
    for k in ("process", "temperature", "voltage"):
        out[f"op_{k}"] = _num(op.attrs.get(k), f"operating_conditions {k}")
    for k in ("nom_process", "nom_temperature", "nom_voltage"):
        out[k] = _num(lib.attrs.get(k), k)
    out["default_operating_conditions"] = lib.attrs.get("default_operating_conditions")
    vmap = {a[0]: _num(a[1], f"voltage_map {a[0]}") for n, a in lib.complex if n == "voltage_map" and len(a) == 2}
    out["voltage_map_VDD"] = vmap.get("VDD")
    cells = lib.find("cell", "store_16x16")
    if len(cells) != 1:
        raise LibertyError(f"{len(cells)} cell (store_16x16) groups")
    cell = cells[0]
    out["cell_leakage_power"] = _num(cell.attrs.get("cell_leakage_power"), "cell_leakage_power") * scale["leakage_power_unit"]
    for g in cell.find("leakage_power"):
        pin = g.attrs.get("related_pg_pin")
        out[f"leakage.{pin}"] = _num(g.attrs.get("value"), f"leakage_power {pin}") * scale["leakage_power_unit"]
    for pin in ("sclk", "sdin"):
        p = cell.find("pin", pin)
        if len(p) != 1:
            raise LibertyError(f"{len(p)} pin ({pin}) groups")
        out[f"cap.{pin}"] = _num(p[0].attrs.get("capacitance"), f"pin {pin} capacitance") * c_unit
    arcs = {("sdin", "setup_rising"): ("rise_constraint", "fall_constraint"),
            ("sdin", "hold_rising"): ("rise_constraint", "fall_constraint"),
            ("sdout", "rising_edge"): ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for (pin, ttype), tables in arcs.items():
        p = cell.find("pin", pin)
        ts = [g for g in (p[0].find("timing") if len(p) == 1 else []) if g.attrs.get("timing_type") == ttype
              and g.attrs.get("related_pin") == "sclk"]
        if len(ts) != 1:
            raise LibertyError(f"pin ({pin}): {len(ts)} timing groups of type {ttype} related to sclk")
        for tname in tables:
            tg = ts[0].find(tname)
            vals = [a for n, a in (tg[0].complex if len(tg) == 1 else []) if n == "values"]
            if len(tg) != 1 or not vals or len(vals[0]) != 1 or (tg[0].args and tg[0].args[0] != "scalar"):
                raise LibertyError(f"pin ({pin}) {ttype}: no scalar {tname} table")
            out[f"{ttype}.{tname}"] = _num(vals[0][0], f"{ttype} {tname}") * scale["time_unit"]
    # the table point and the push-out criterion, from the header the characteriser writes
    m = re.search(r"input edges (\d+(?:\.\d+)?) ps \(20-80 %\), sdout load (\d+(?:\.\d+)?) fF", text)
    po = re.search(r"push-out\s+<= (\d+(?:\.\d+)?) %", text)
    if not m or not po:
        raise LibertyError("the header does not state the table point (input edges, sdout load) and the push-out")
    out["edge_2080"], out["c_load"], out["pushout"] = float(m.group(1)) * 1e-12, float(m.group(2)) * 1e-15, float(po.group(1)) / 100
    return out


REQUIRED = ("leakage.vdd", "leakage.vdd_p", "leakage.vdd_cell", "cap.sclk", "cap.sdin",
            "setup_rising.rise_constraint", "setup_rising.fall_constraint", "hold_rising.rise_constraint",
            "hold_rising.fall_constraint", "rising_edge.cell_rise", "rising_edge.cell_fall",
            "rising_edge.rise_transition", "rising_edge.fall_transition")


def entries(text: str) -> dict:
    v = read_library(text)
    missing = [k for k in REQUIRED if k not in v]
    if missing:
        raise LibertyError(f"missing: {', '.join(missing)}")
    return v


# ----------------------------------------------------------------------------- stimulus
def _pwl(points) -> str:
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def _moves(moves, edge, vdd, v0=0.0):
    """PWL points of a pin moving at the given 50 % times to levels 0/1 (times increasing)."""
    pts, cur = [(0.0, v0)], v0
    for t, v in moves:
        if t - edge / 2 <= pts[-1][0]:
            raise ValueError(f"moves closer than one edge at {t:.4g} s")
        pts += [(t - edge / 2, cur), (t + edge / 2, v * vdd)]
        cur = v * vdd
    return pts


# the four constraints: Liberty entry -> (kind, value captured); Liberty names a constraint by
# the data pin's edge it limits: setup rise = data rising before the edge (a 1 captured), hold
# rise = data rising after the edge (a 0 held)
CONSTRAINTS = {"setup_rising.rise_constraint": ("setup", 1), "setup_rising.fall_constraint": ("setup", 0),
               "hold_rising.fall_constraint": ("hold", 1), "hold_rising.rise_constraint": ("hold", 0)}


@dataclass
class Meas:
    name: str
    text: str


@dataclass
class Timing:
    rst: str
    sclk: str
    sdin: str
    fine: str
    t_stop: float
    meas: list
    plan: list
    tests: list          # (entry, side, edge number, distance)


def timing_stimulus(values: dict, edge: float, vdd: float, bits: int, period: float = PERIOD, only=None) -> Timing:
    """One transient: edges 1 and 2 capture 1 and 0 with the data half a period away (the
    clock-to-q references; they reach sdout at edges `bits` and bits + 1); then, for each
    constraint (`only`: these entries; default every one), a test at its value + TOL_CONSTRAINT
    (pass side) and one at its value - FINE_STEP - TOL_CONSTRAINT (fail side).  values:
    Liberty entry -> seconds."""
    h = period / 2
    keys = list(CONSTRAINTS) if only is None else [k for k in CONSTRAINTS if k in only]
    pas = {k: values[k] + TOL_CONSTRAINT for k in keys}
    fail = {k: values[k] - FINE_STEP - TOL_CONSTRAINT for k in keys}
    order = [k for k in ("setup_rising.rise_constraint", "setup_rising.fall_constraint",
                         "hold_rising.fall_constraint", "hold_rising.rise_constraint") if k in keys]
    # (what, constraint entry or None, side, distance or value): sdin per edge.  The pass-side
    # tests capture 1, 0, 1, 0 in turn after edge 2's 0, so each starts from the opposite value
    # when the one before it passed (one that failed fails the check whatever follows it).  Every
    # fail-side test follows a reload edge that captures the opposite value with the data half a
    # period away: a fail-side test must start from a known stage-0 value whatever the test
    # before it captured, or a capture it did not make would read as the failure it expects.
    seq = [("far", None, None, 1), ("far", None, None, 0)]
    level = 0
    for key in order:
        if CONSTRAINTS[key][1] == level:
            seq.append(("far", None, None, 1 - level))
        seq.append(("test", key, "pass", pas[key]))
        level = CONSTRAINTS[key][1]
    for key in order:
        seq += [("far", None, None, 1 - CONSTRAINTS[key][1]), ("test", key, "fail", fail[key])]
    while len(seq) < bits + 1:          # a longer loader: far edges until its bits have left
        seq.append(("far", None, None, 1 - seq[-1][3] if seq[-1][0] == "far" else 1))
    e1 = T_RST + 1e-9 + period
    E = [e1 + k * period for k in range(len(seq))]
    moves, plan, tests, level = [], [], [], 0
    for k, (what, key, side, x) in enumerate(seq):
        e = E[k]
        if what == "far":
            if x != level:
                moves.append((e - h, x))
                level = x
            plan.append(f"edge {k + 1}: capture {x}, data half a period before")
            continue
        kind, value = CONSTRAINTS[key]
        if kind == "setup":
            # the data moves from 1 - value to value x before the edge
            if level == value:
                moves.append((e - h, 1 - value))
            moves.append((e - x, value))
            plan.append(f"edge {k + 1}: {key} {side} side, data to {value} at {x * 1e12:.1f} ps before the edge")
        else:
            # the data holds value from half a period before, moves away x after the edge
            if level != value:
                moves.append((e - h, value))
            moves.append((e + x, 1 - value))
            plan.append(f"edge {k + 1}: {key} {side} side, data from {value} to {1 - value} at {x * 1e12:.1f} ps after the edge")
        level = value if kind == "setup" else 1 - value
        tests.append((key, side, k + 1, x))
    t_stop = E[-1] + h
    rst = _moves([(T_RST, 0), (T_RST + 1e-9, 1)], edge, vdd, v0=vdd)
    sclk = [(0.0, 0.0)]
    for e in E:
        sclk += [(e - edge / 2, 0.0), (e + edge / 2, vdd), (e + h - edge / 2, vdd), (e + h + edge / 2, 0.0)]
    sdin = _moves(sorted(moves), edge, vdd)
    half = vdd / 2
    meas = []

    def clk_q(name, k, direction):
        td = E[k - 1] - period / 4
        meas.append(Meas(name, f"trig v(sclk) val={half:.6g} td={td:.9g} rise=1 targ v(xp.sq0) val={half:.6g} "
                               f"td={td:.9g} {direction}=1"))

    def value_at(name, t):
        meas.append(Meas(name, f"find v(xp.sq0) at={t:.9g}"))

    clk_q("ref_rise", 1, "rise")
    clk_q("ref_fall", 2, "fall")
    for key, side, k, _ in tests:
        kind, value = CONSTRAINTS[key]
        tag = f"{kind}{value}_{side}"
        clk_q(f"cq_{tag}", k, "rise" if value else "fall")
        value_at(f"v_{tag}", (E[k] if k < len(E) else t_stop) - edge)
    # sdout: the bit of edge 1 (a 1) leaves at edge `bits`, the bit of edge 2 (a 0) at bits + 1
    for name, k, d in (("rise", bits, "rise"), ("fall", bits + 1, "fall")):
        td = E[k - 1] - period / 4
        meas.append(Meas(f"d_{name}", f"trig v(sclk) val={half:.6g} td={td:.9g} rise=1 targ v(sdout) val={half:.6g} "
                                      f"td={td:.9g} {d}=1"))
        lo, hi = 0.2 * vdd, 0.8 * vdd
        a, b = (lo, hi) if d == "rise" else (hi, lo)
        meas.append(Meas(f"t_{name}", f"trig v(sdout) val={a:.6g} td={td:.9g} {d}=1 targ v(sdout) val={b:.6g} "
                                      f"td={td:.9g} {d}=1"))
    if bits + 1 > len(E):
        raise ValueError("the sdout bits leave after the last edge")
    # forced simulator points: the edges read (references, tests, sdout), merged and sorted
    # each from before its data move (setup: x before the edge; hold: x after it) to EDGE_WINDOW after
    lead = {k: max(x if CONSTRAINTS[key][0] == "setup" else -x, 0.0) + edge / 2 for key, _, k, x in tests}
    windows = [(E[k - 1] - lead.get(k, 0.0) - 60e-12, E[k - 1] + EDGE_WINDOW) for k in [1, 2] + sorted(lead)]
    windows += [(E[k - 1] - 30e-12, E[k - 1] + ARC_WINDOW) for k in (bits, bits + 1)]
    times = sorted({round(a + j * ARC_STEP, 15) for a, b in windows for j in range(int(round((b - a) / ARC_STEP)) + 1)})
    fine = [(0.0, 0.0)] + [(x, 1e-6 * (j % 2)) for j, x in enumerate(times) if x > 0]
    return Timing(rst=_pwl(rst), sclk=_pwl(sclk), sdin=_pwl(sdin), fine=_pwl(fine), t_stop=t_stop, meas=meas, plan=plan,
                  tests=tests)


# ----------------------------------------------------------------------------- decks
def check_point(kit_name: str, corner: str) -> tuple:
    """(temperature, VDD) the check runs a library at: its point of spec/conditions.toml."""
    p = next((p for p in conditions.section("liberty")["points"] if p["corner"] == corner), None)
    if p is None:
        raise conditions.ConditionsError(f"spec/conditions.toml [liberty] has no point for corner {corner!r}")
    return p["temp"], conditions.volts(kit_name, p["supply"])


def _cell(kit_name: str):
    from .. import store
    from ..analysis import sram
    kit = get_kit(kit_name)
    return sram.candidate(store.design_choice(kit_name, store.load_spec())["cell"], kit.lmin, kit.wmin, kit.thick)


def check_cases(kit_name: str, corner: str, lib: dict, folder: Path, only=None) -> list:
    """The two decks of one library (lib: read_library's entries; only: the constraints the
    timing deck tests, default every one)."""
    from .. import store
    from ..analysis import sram
    kit = get_kit(kit_name)
    temp, vdd = check_point(kit_name, corner)
    edge = lib["edge_2080"] / 0.6            # 20-80 % of a linear 0-100 % ramp
    c = _cell(kit_name)
    folder = folder / kit_name
    folder.mkdir(parents=True, exist_ok=True)
    net16 = store.write_store(kit, c, folder, 16, 16)
    words, bits = TIMING_ORG
    net_t = store.write_store(kit, c, folder, words, bits)
    options = "\n".join(tuple(kit.store_tran_options) + store.TRAN_OPTIONS)
    name = f"store_{kit_name}_{corner}.lib"
    leak = benches.render("store_lib_check_leak", kit=kit, corner=corner, temp=temp, vdd=vdd, lib_name=name,
                          models=store.models(kit, corner), netlist=net16, words=16, bits=16,
                          abits=sram.check_organisation(16, 16), edge=edge, c_load=lib["c_load"], options=options,
                          t_d=0.5e-9, t_clk=0.5e-9 + CAP_WINDOW + 2 * edge, win=CAP_WINDOW,
                          t_step=5e-12, t_max=T_MAX_CAP, t_stop=0.5e-9 + 2 * CAP_WINDOW + 3 * edge)
    st = timing_stimulus({k: lib[k] for k in CONSTRAINTS}, edge, vdd, bits, only=only)
    timing = benches.render("store_lib_check_timing", kit=kit, corner=corner, temp=temp, vdd=vdd, lib_name=name,
                            models=store.models(kit, corner), netlist=net_t, words=words, bits=bits,
                            abits=sram.check_organisation(words, bits), c_load=lib["c_load"], edge=edge,
                            period=PERIOD, options=options, rst=st.rst, sclk=st.sclk, sdin=st.sdin, fine=st.fine, arc_step=ARC_STEP, arc_window=ARC_WINDOW, plan=st.plan,
                            meas=st.meas, t_step=5e-12, t_max=T_MAX, t_stop=st.t_stop)
    return [(f"check_{kit_name}_{corner}_leak", folder / f"{corner}_leak", leak),
            (f"check_{kit_name}_{corner}_timing", folder / f"{corner}_timing", timing)]


# ----------------------------------------------------------------------------- stored readings
CASES = ROOT / "tests" / "cases" / "liberty_check"


def stored_path(kit_name: str, corner: str) -> Path:
    return CASES / f"{kit_name}_{corner}.json"


def _named(text: str, folder: Path) -> str:
    return text.replace(str(folder), "<folder>").replace(str(ROOT), "<root>")


def deck_fingerprint(deck: str, folder: Path) -> str:
    """sha256 of a check deck as rendered and of every file it includes from `folder` (the
    store netlists check_cases writes), with the paths of `folder` and of the repository
    replaced by names: the same decks give the same print wherever they are rendered."""
    h = hashlib.sha256(_named(deck, folder).encode())
    for inc in sorted(set(re.findall(r"^\.include\s+\"?([^\s\"]+)", deck, re.M))):
        p = Path(inc)
        if str(p).startswith(str(folder)):
            if not p.is_file():
                raise LibertyError(f"deck includes {p}, which check_cases did not write")
            h.update(_named(p.read_text(), folder).encode())
    return h.hexdigest()


def library_sha(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


def _jsonable(x):
    if isinstance(x, dict):
        return {str(k): _jsonable(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_jsonable(v) for v in x]
    if isinstance(x, float) and not math.isfinite(x):
        return None                       # read back as not measured
    return x


def _readings_from_json(rd: dict) -> dict:
    """The JSON's string keys of the per-state maps back to the states 0 and 1."""
    rd = dict(rd)
    for k in ("leak_states", "clk_q_ref"):
        if isinstance(rd.get(k), dict):
            rd[k] = {int(s): v for s, v in rd[k].items()}
    return rd


def write_stored(res: dict, texts: dict, prints: dict) -> list[Path]:
    """One file per library checked (run_checks' results; texts: (kit, corner) -> library text;
    prints: (kit, corner) -> {deck: fingerprint})."""
    CASES.mkdir(parents=True, exist_ok=True)
    out = []
    for (kit_name, corner), r in res.items():
        rec = {"what": "readings of the independent Liberty check (cotile/views/liberty_check.py) of "
                       f"views/store_{kit_name}_{corner}.lib, written by `python -m cotile.views.liberty_check "
                       f"--kit {kit_name} --write`",
               "date": datetime.date.today().isoformat(), "kit": kit_name, "corner": corner,
               "library_sha256": library_sha(texts[(kit_name, corner)]), "decks": prints[(kit_name, corner)],
               "cpu_s": round(r["cpu_s"], 1), "problems": r["problems"], "readings": _jsonable(r["readings"])}
        p = stored_path(kit_name, corner)
        p.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
        out.append(p)
    return out


def stored(kit_name: str, corner: str, text: str, folder: Path) -> dict:
    """The stored check of one library, as run_checks gives it (lib, readings, problems, cpu_s),
    held to its provenance: a missing or garbled file, another library, or decks that render
    otherwise today each add a problem (a stale reading is no pass)."""
    fix = f"run `python -m cotile.views.liberty_check --kit {kit_name} --write`"
    p = stored_path(kit_name, corner)
    try:
        rec = json.loads(p.read_text())
        rd = _readings_from_json(rec["readings"])
        want_sha, want_decks = rec["library_sha256"], rec["decks"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        return dict(lib=None, readings=None, problems=[f"no usable stored check readings at {p} ({e}): {fix}"],
                    cpu_s=0.0)
    try:
        lib = entries(text)
    except LibertyError as e:
        return dict(lib=None, readings=rd, problems=[f"unreadable library: {e}"], cpu_s=0.0)
    problems = []
    if library_sha(text) != want_sha:
        problems.append(f"views/store_{kit_name}_{corner}.lib is not the library the stored readings were read "
                        f"from ({p.name}): {fix}")
    now = _prints(kit_name, corner, lib, folder)
    if now != want_decks:
        problems.append(f"the check's decks render otherwise today than when {p.name} was read "
                        f"({', '.join(k for k in now if now[k] != want_decks.get(k))}): {fix}")
    return dict(lib=lib, readings=rd, problems=problems + compare(lib, rd, kit_name, corner),
                cpu_s=0.0, stored=rec)


# ----------------------------------------------------------------------------- readings
NOT_MEASURED = -999.0      # what a deck's reading holds when its .meas failed


def _r(run, key):
    v = run.results.get(key)
    return v if isinstance(v, float) and v != NOT_MEASURED else None


def readings(leak_run, timing_run, vdd: float, pushout: float) -> dict:
    """What the two decks measured, in the library's terms (SI units); a reading that is None
    was not measured (a .meas that failed).  Leakage per rail: the worse of the two states."""
    out = {"problems": []}
    for run in (leak_run, timing_run):
        if run is not None and not run.ok:
            out["problems"].append(f"{run.name} failed: see {run.folder}/ngspice.log")
    if leak_run is None:
        out["problems"].append("the leakage and capacitance deck was not run")
        return _timing_readings(out, timing_run, vdd, pushout)
    R = lambda k: _r(leak_run, k)
    bits = 16
    if R("rst_end") is None or abs(R("rst_end") - vdd) > 1e-3 * vdd:
        out["problems"].append(f"{leak_run.name}: the sweep to the idle point ended at rst_n = {R('rst_end')} V")
    low = lambda k: R(k) is not None and -0.1 * vdd < R(k) < 0.1 * vdd
    high = lambda k: R(k) is not None and 0.9 * vdd < R(k) < 1.1 * vdd
    # the output latches hold what the last read left: every bit 0 or every bit 1 is a state
    # the idle store may be in, and the DC point lands in one or the other (sky130: 0 at tt,
    # 1 at ss and ff, as in the characteriser's leakage bench); the check reads the one it
    # lands in (latches) and refuses a mixed one
    latches = 0 if all(low(f"dout_{b}") for b in range(bits)) else 1 if all(high(f"dout_{b}") for b in range(bits)) \
        else None
    out["latches"] = latches
    held = (low("q0") and high("q1") and all(low(f"sq_{b}") for b in range(bits)) and latches is not None)
    if not held:
        out["problems"].append(f"{leak_run.name}: the operating point does not hold the states set (cells 0 / 1, "
                               f"loader 0, output latches all 0 or all 1)")
    i = {k: (-R(f"src_{k[2:]}") if R(f"src_{k[2:]}") is not None else None) for k in ("i_vdd", "i_p", "i_c0", "i_c1")}
    i.update({k: R(k) for k in ("i_r0", "i_r1")})
    if None in i.values():
        out["problems"].append(f"{leak_run.name}: currents not read: {[k for k, v in i.items() if v is None]}")
    else:
        # state s: vdd_p delivers the periphery and group s's read bitlines (less the other group's)
        p = {0: i["i_p"] - i["i_r1"], 1: i["i_p"] - i["i_r0"]}
        c = {0: i["i_c0"], 1: i["i_c1"]}
        out["leak_states"] = {s: dict(vdd=i["i_vdd"] * vdd, vdd_p=p[s] * vdd, vdd_cell=c[s] * vdd) for s in (0, 1)}
        for rail in ("vdd", "vdd_p", "vdd_cell"):
            out[f"leakage.{rail}"] = max(out["leak_states"][s][rail] for s in (0, 1))
    for pin in ("sclk", "sdin"):
        q = R(f"q_{pin}")
        out[f"cap.{pin}"] = abs(q) / vdd if q else None
    return _timing_readings(out, timing_run, vdd, pushout)


def _timing_readings(out, timing_run, vdd, pushout):
    T = lambda k: _r(timing_run, k)
    for name in ("rise", "fall"):
        d, t = T(f"d_{name}"), T(f"t_{name}")
        out[f"rising_edge.cell_{name}"] = d if d and d > 0 else None
        out[f"rising_edge.{name}_transition"] = t if t and t > 0 else None
    ref = {1: T("ref_rise"), 0: T("ref_fall")}
    out["clk_q_ref"] = ref
    for key, (kind, value) in CONSTRAINTS.items():
        for side in ("pass", "fail"):
            tag = f"{kind}{value}_{side}"
            cq, v = T(f"cq_{tag}"), T(f"v_{tag}")
            right = v is not None and ((v > vdd / 2) if value else (v < vdd / 2))
            po = (cq / ref[value] - 1) if (cq and cq > 0 and ref[value] and ref[value] > 0) else None
            out[f"{key}.{side}"] = dict(right=right, pushout=po,
                                        passed=bool(right and po is not None and po <= pushout))
    return out


# entry -> relative tolerance; leakage also an absolute floor (W per V of supply: LEAK_FLOOR)
TOLS = {"rising_edge.cell_rise": TOL_DELAY, "rising_edge.cell_fall": TOL_DELAY,
        "rising_edge.rise_transition": TOL_TRANSITION, "rising_edge.fall_transition": TOL_TRANSITION,
        "cap.sclk": TOL_CAP, "cap.sdin": TOL_CAP,
        "leakage.vdd": TOL_LEAK, "leakage.vdd_p": TOL_LEAK, "leakage.vdd_cell": TOL_LEAK}


def tols_keys() -> list:
    return list(TOLS)


def tolerance(key: str) -> float:
    return TOLS[key]


def floor(key: str, vdd: float) -> float:
    """The absolute floor of an entry's comparison (W for leakage, else none)."""
    return LEAK_FLOOR * vdd if key.startswith("leakage.") else 0.0


def _rel(lib_v, got, tol, floor=0.0):
    """|lib - got| within tol x |got| (or the floor, whichever is larger)."""
    return abs(lib_v - got) <= max(tol * abs(got), floor)


def compare(lib: dict, rd: dict, kit_name: str, corner: str) -> list[str]:
    """Every entry of a library (read_library) against the check's readings; the list of what
    disagrees (empty: the library holds).  Conditions against spec/conditions.toml too."""
    bad = list(rd.get("problems", []))
    temp, vdd = check_point(kit_name, corner)
    if lib.get("corner") != corner or lib.get("op_temperature") != temp or lib.get("op_voltage") != vdd:
        bad.append(f"operating conditions {lib.get('corner')} {lib.get('op_temperature')} C {lib.get('op_voltage')} V, "
                   f"the check ran {corner} {temp} C {vdd} V (spec/conditions.toml)")
    if abs(lib.get("pushout", -1) - PUSHOUT) > 1e-9:
        bad.append(f"the header's push-out criterion {lib.get('pushout')} is not the check's {PUSHOUT}")
    for k in TOLS:
        tol, fl = tolerance(k), floor(k, vdd)
        if k not in lib:
            bad.append(f"{k}: not in the library")
        elif rd.get(k) is None:
            bad.append(f"{k}: not measured")
        elif not _rel(lib[k], rd[k], tol, fl):
            bad.append(f"{k}: library {lib[k]:.4g}, measured {rd[k]:.4g} (tolerance {tol:.0%}"
                       + (f", at least {fl:.2g})" if fl else ")"))
    for key in CONSTRAINTS:
        if key not in lib:
            bad.append(f"{key}: not in the library")
            continue
        ps, fl = rd.get(f"{key}.pass"), rd.get(f"{key}.fail")
        if ps is None or fl is None:
            bad.append(f"{key}: not measured")
            continue
        if not ps["passed"]:
            bad.append(f"{key}: {lib[key] * 1e12:.1f} ps + {TOL_CONSTRAINT * 1e12:g} ps fails "
                       f"({'push-out %.1f %%' % (ps['pushout'] * 100) if ps['pushout'] is not None else 'no capture'}"
                       f"{'' if ps['right'] else ', wrong value'}): the library's constraint is too small")
        if fl["passed"]:
            bad.append(f"{key}: {lib[key] * 1e12:.1f} ps - {(FINE_STEP + TOL_CONSTRAINT) * 1e12:g} ps still passes "
                       f"(push-out {fl['pushout'] * 100:.1f} %): the library's constraint is too large")
    parts = [lib[f"leakage.{r}"] for r in ("vdd", "vdd_p", "vdd_cell") if f"leakage.{r}" in lib]
    if "cell_leakage_power" in lib and abs(lib["cell_leakage_power"] - sum(parts)) > 1e-3 * max(abs(sum(parts)), 1e-15):
        bad.append(f"cell_leakage_power {lib['cell_leakage_power']:.4g} W is not the sum of its rails {sum(parts):.4g} W")
    return bad


def check_text(text: str, rd: dict, kit_name: str, corner: str) -> list[str]:
    """A library's text against readings already taken (what a garbled copy is held to: the
    readings depend on the library only through its table point and its constraints)."""
    try:
        lib = entries(text)
    except LibertyError as e:
        return [f"unreadable library: {e}"]
    return compare(lib, rd, kit_name, corner)


def run_checks(libs: dict, folder: Path, leak: bool = True, only=None) -> dict:
    """libs: (kit, corner) -> library text.  Runs every library's two decks side by side and
    returns (kit, corner) -> dict(lib=entries, readings=..., problems=[...], cpu_s=...);
    leak=False runs the timing deck alone (its leakage and capacitance entries then fail as
    not measured); only: the constraints its timing deck tests (the others fail as not
    measured)."""
    cases, read, out = {}, {}, {}
    for (kit_name, corner), text in libs.items():
        try:
            read[(kit_name, corner)] = entries(text)
        except LibertyError as e:
            out[(kit_name, corner)] = dict(lib=None, readings=None, problems=[f"unreadable library: {e}"], cpu_s=0.0)
            continue
        cs = check_cases(kit_name, corner, read[(kit_name, corner)], folder, only=only)
        cases[(kit_name, corner)] = cs if leak else [None, cs[1]]
    by_kit = {}
    for (kit_name, corner), cs in cases.items():
        by_kit.setdefault(kit_name, []).extend(c for c in cs if c is not None)
    runs = {}
    for kit_name, cs in by_kit.items():
        runs.update(ngspice.run_many(cs, get_kit(kit_name), "liberty check"))
    for (kit_name, corner), cs in cases.items():
        lr, tr = (runs[cs[0][0]] if cs[0] else None), runs[cs[1][0]]
        lib = read[(kit_name, corner)]
        rd = readings(lr, tr, check_point(kit_name, corner)[1], lib["pushout"])
        out[(kit_name, corner)] = dict(lib=lib, readings=rd, problems=compare(lib, rd, kit_name, corner),
                                       cpu_s=((lr.cpu or 0) if lr else 0) + (tr.cpu or 0))
    return out


def table(res: dict) -> str:
    """The readings beside the library's entries (for the report and docs/store.md)."""
    rows = ["| library | entry | library | check |", "|---|---|---|---|"]
    for (kit_name, corner), r in res.items():
        lib, rd = r["lib"], r["readings"]
        if lib is None:
            rows.append(f"| {kit_name} {corner} | unreadable | | |")
            continue
        for k in ("rising_edge.cell_rise", "rising_edge.cell_fall", "rising_edge.rise_transition",
                  "rising_edge.fall_transition"):
            rows.append(f"| {kit_name} {corner} | {k.split('.')[1]} | {lib[k] * 1e12:.1f} ps | "
                        f"{rd[k] * 1e12:.1f} ps |" if rd.get(k) else f"| {kit_name} {corner} | {k} | {lib[k]:.4g} | - |")
        for k in ("cap.sclk", "cap.sdin"):
            rows.append(f"| {kit_name} {corner} | C {k[4:]} | {lib[k] * 1e15:.3f} fF | "
                        + (f"{rd[k] * 1e15:.3f} fF |" if rd.get(k) else "- |"))
        for k in ("vdd", "vdd_p", "vdd_cell"):
            st = rd.get("leak_states", {})
            lat = "" if k != "vdd" or rd.get("latches") is None else f", output latches at {rd['latches']}"
            rows.append(f"| {kit_name} {corner} | leakage {k} | {lib['leakage.' + k] * 1e9:.4f} nW | "
                        + (f"{rd['leakage.' + k] * 1e9:.4f} nW (cells 0: {st[0][k] * 1e9:.4f}, 1: {st[1][k] * 1e9:.4f}{lat}) |"
                           if st else "- |"))
        for key in CONSTRAINTS:
            ps, fl = rd.get(f"{key}.pass"), rd.get(f"{key}.fail")
            f = lambda s: ("push-out %.1f %%" % (s["pushout"] * 100) if s["pushout"] is not None else "no capture") + \
                ("" if s["right"] else ", wrong value")
            rows.append(f"| {kit_name} {corner} | {key.replace('_rising.', ' ').replace('_constraint', '')} | "
                        f"{lib[key] * 1e12:.1f} ps | +{TOL_CONSTRAINT * 1e12:g} ps: {f(ps)}; "
                        f"-{(FINE_STEP + TOL_CONSTRAINT) * 1e12:g} ps: {f(fl)} |")
    return "\n".join(rows)


def _prints(kit_name: str, corner: str, lib: dict, folder: Path) -> dict:
    """{deck: fingerprint} of one library's two decks (lib: its entries) as the product renders them now."""
    return {name.rsplit("_", 1)[1]: deck_fingerprint(deck, folder)
            for name, _, deck in check_cases(kit_name, corner, lib, folder)}


def prints_of(kit_name: str, corner: str, text: str, folder: Path) -> dict:
    return _prints(kit_name, corner, entries(text), folder)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="cotile.views.liberty_check", description=__doc__)
    p.add_argument("--kit", default="sky130")
    p.add_argument("--corners", default=None, help="default: every point of spec/conditions.toml [liberty]")
    p.add_argument("--write", action="store_true",
                   help="keep the readings in tests/cases/liberty_check/ (what make test compares with)")
    a = p.parse_args(argv)
    if unknown_kit("cotile.views.liberty_check", a.kit):
        return 2
    corners = a.corners.split(",") if a.corners else [q["corner"] for q in conditions.section("liberty")["points"]]
    from .. import store
    libs = {(a.kit, cn): (ROOT / "views" / f"store_{a.kit}_{cn}.lib").read_text() for cn in corners}
    folder = store.store_dir(a.kit) / "liberty_check"
    res = run_checks(libs, folder)
    print(table(res))
    rc = 0
    for (k, cn), r in res.items():
        print(f"{k} {cn}: {'holds' if not r['problems'] else 'FAILS'} ({r['cpu_s']:.0f} CPU-s)")
        for line in r["problems"]:
            print(f"  {line}")
            rc = 1
    if a.write:
        prints = {key: prints_of(*key, text, folder) for key, text in libs.items() if res[key]["lib"] is not None}
        for path in write_stored({key: r for key, r in res.items() if key in prints}, libs, prints):
            print(f"wrote {path}")
    return rc


if __name__ == "__main__":
    sys.exit(main())
