"""Liberty views of the store (views/store_<kit>_<corner>.lib, written by cotile/views/liberty.py).

- OpenSTA reads every committed library; its numbers are self-consistent;
- every library's operating conditions and header are its point of spec/conditions.toml
  ([liberty] corner, temperature and supply name, [supply] volts), read here with tomllib;
- every entry of every library (delay and transition per edge, setup and hold per data edge,
  pin capacitance, leakage per rail) agrees with an independent simulation
  (cotile/views/liberty_check.py: its own decks, stimulus and .meas; two decks per library),
  whose readings are stored with the library's sha256 and the decks' fingerprints and used only
  while both hold; the tt library's timing deck of each kit is simulated again here;
- copies garbled on purpose (a swapped edge, a value x2, a missing group, the better leakage
  state for the worse) fail that check: each copy's first line says it is a deliberate test bug;
- the least and worst values the characteriser and the check choose (the least passing
  distance of a constraint, the worse cell state per rail) on unequal inputs, both orders.
Cost: one timing deck per kit and one shortened sky130 deck (docs/store.md, "Liberty view").
"""
import copy
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from cotile import store, unmet
from cotile.kits import KITS
from cotile.views import liberty, liberty_check as lc

ROOT = Path(__file__).resolve().parents[1]
SPEC = tomllib.loads((ROOT / "spec" / "conditions.toml").read_text())
POINTS = {p["corner"]: p for p in SPEC["liberty"]["points"]}
LIBS = sorted((ROOT / "views").glob("store_*_*.lib"))
PAIRS = [(k, c) for k in KITS for c in POINTS]


def lib_text(kit_name, corner):
    return (ROOT / "views" / f"store_{kit_name}_{corner}.lib").read_text()


def volts(kit_name, supply):
    s = SPEC["supply"]
    nom, tol = s["nominal"][kit_name], s["tolerance"]
    return {"nom": nom, "min": round(nom * (1 - tol), 4), "max": round(nom * (1 + tol), 4)}[supply]


def listed(kit_name, corner):
    """spec/unmet.toml's figure row (row liberty_check) of a library whose independent check
    misses: its misses stay listed, and the row must go when the library holds."""
    return [r for r in unmet.find(kit_name, "store", kinds=("figure",), corner=corner) if r.get("row") == "liberty_check"]


def held(problems, rows, what):
    """The reconcile of the one list: no problem unless the library's miss is listed, and then
    at least one (a listed row that now holds fails: remove it)."""
    if rows:
        assert problems, f"{what}: holds, but spec/unmet.toml still lists it ({rows[0]['id']}): remove the row"
        print(f"{what}: listed miss {rows[0]['id']}: " + "; ".join(map(str, problems))[:500])
    else:
        assert problems == [], "\n".join(map(str, problems))


def test_every_kit_and_point_has_its_library():
    names = {p.name for p in LIBS}
    assert {f"store_{k}_{c}.lib" for k, c in PAIRS} == names, names


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.name)
def test_opensta_reads_the_library(lib, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs \"cells [llength [get_lib_cells */store_16x16]]\"\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "Error" not in out and "cells 1" in out, out


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.name)
def test_library_numbers_are_consistent(lib):
    text = lib.read_text()
    v = liberty.parse_lib(text)
    parts = [float(x) for x in re.findall(r"related_pg_pin : \w+; value : ([-\d.eE+]+);", text)]
    assert v["cell_leakage_power"] == pytest.approx(sum(parts), abs=2e-4)
    assert v["cell_leakage_power"] > 0 and min(parts) > 0
    # one data edge at time t from the clock edge is captured for t <= -setup and missed for
    # t >= -hold of the same edge (Liberty names both by the data pin's edge: setup rise, a 1
    # captured; hold rise, a 0 held): the two regions cannot overlap, setup + hold >= 0 per
    # data edge.  (The pairs across edges, setup rise + hold fall, may be negative where the
    # rising data path is the faster.)  Clock-to-out positive and below a period.
    assert v["setup_rising.rise_constraint"] + v["hold_rising.rise_constraint"] >= 0
    assert v["setup_rising.fall_constraint"] + v["hold_rising.fall_constraint"] >= 0
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert 0 < v[f"rising_edge.{k}"] < liberty.PERIOD * 1e9, k
    assert 0 < v["cap_sdin"] < v["cap_sclk"]          # sclk reaches 16 flip-flops, sdin one


# ------------------------------------------------------------------------------ conditions
def header_problems(text: str, kit_name: str, corner: str) -> list[str]:
    """A library's operating conditions and header against spec/conditions.toml."""
    p = POINTS[corner]
    v = volts(kit_name, p["supply"])
    e = lc.read_library(text)
    want = {"corner": corner, "op_process": 1.0, "op_temperature": p["temp"], "op_voltage": v, "nom_process": 1.0,
            "nom_temperature": p["temp"], "nom_voltage": v, "default_operating_conditions": corner,
            "voltage_map_VDD": v}
    bad = [f"{k}: {e.get(k)!r}, spec {w!r}" for k, w in want.items() if e.get(k) != w]
    first = text.splitlines()[0]
    if f"{kit_name}, corner {corner}, {p['temp']:g} C, {v} V." not in first:
        bad.append(f"first line: {first!r}")
    if f"supply\n   \"{p['supply']}\" of [supply]: " not in text:
        bad.append(f"the header does not name the {p['supply']} supply")
    if f"device corner {corner} ({CORNER_WORDS[corner]})" not in text:
        bad.append(f"the header does not call corner {corner} {CORNER_WORDS[corner]}")
    return bad


CORNER_WORDS = {"tt": "typical", "ss": "slow", "ff": "fast"}


@pytest.mark.parametrize("kit_name,corner", PAIRS)
def test_library_conditions_are_its_spec_point(kit_name, corner):
    assert header_problems(lib_text(kit_name, corner), kit_name, corner) == []


@pytest.mark.parametrize("kit_name,corner,what", [("sky130", "ss", "voltage"), ("sg13g2", "ff", "temperature"),
                                                  ("sky130", "tt", "name")])
def test_a_library_off_its_spec_point_fails(kit_name, corner, what):
    text = lib_text(kit_name, corner)
    p = POINTS[corner]
    v = volts(kit_name, p["supply"])
    if what == "voltage":      # the slow library at the nominal supply (the state before issue 36)
        bad = text.replace(f"voltage : {v}; }}", f"voltage : {SPEC['supply']['nominal'][kit_name]}; }}")
    elif what == "temperature":
        bad = text.replace(f"temperature : {p['temp']:g};", f"temperature : {p['temp'] + 1:g};")
    else:
        bad = text.replace(f"operating_conditions ({corner})", "operating_conditions (ff)")
    assert bad != text
    assert header_problems(bad, kit_name, corner) != []


# ------------------------------------------------------------------------------ the check
@pytest.fixture(scope="module", params=KITS)
def checked(request, tmp_path_factory):
    """(kit, results) of the independent check of one kit's committed libraries: the readings
    its decks made, as stored in tests/cases/liberty_check/ (`python -m cotile.views.liberty_check
    --kit K --write`), each held to the committed library and to the decks the product renders
    now (lc.stored); one deck per kit is simulated again below
    (test_the_stored_readings_are_what_the_check_simulates_today).  Parametrized by kit, so that
    each of make test's kit processes (tests/run.py, tests/conftest.py group_of) reads only its
    kit's: every test that reads it carries the kit in its id."""
    k = request.param
    folder = tmp_path_factory.mktemp(f"liberty_check_{k}")
    return k, {(k, c): lc.stored(k, c, lib_text(k, c), folder) for c in POINTS}


def checked_at(checked, corner):
    kit_name, res = checked
    return kit_name, res[(kit_name, corner)]


@pytest.mark.parametrize("corner", POINTS)
def test_every_library_agrees_with_the_independent_check(checked, corner):
    """CPU cost of the check: docs/store.md, "Liberty view"."""
    kit_name, r = checked_at(checked, corner)
    held(r["problems"], listed(kit_name, corner), f"{kit_name} {corner} independent check")


@pytest.mark.parametrize("kit_name", KITS)
def test_the_stored_readings_are_what_the_check_simulates_today(kit_name, tmp_path):
    """The tt library's timing deck run again (clock to sdout and its transitions per edge,
    every setup and hold tried on both sides): each reading within 0.5 % of the stored one and
    every constraint test on the same side, so that the stored readings are the check's
    simulation and not a file.  Cost: one timing deck per kit (docs/store.md, "Liberty view")."""
    text = lib_text(kit_name, "tt")
    rec = lc.stored(kit_name, "tt", text, tmp_path / "stored")
    assert rec["lib"] is not None and rec["readings"] is not None, rec["problems"]
    live = lc.run_checks({(kit_name, "tt"): text}, tmp_path / "live", leak=False)[(kit_name, "tt")]
    old, new = rec["readings"], live["readings"]
    assert not [p for p in new["problems"] if "was not run" not in p], new["problems"]
    for k in ("rising_edge.cell_rise", "rising_edge.cell_fall", "rising_edge.rise_transition",
              "rising_edge.fall_transition"):
        assert new[k] is not None and new[k] == pytest.approx(old[k], rel=5e-3), (k, old[k], new[k])
    for key in lc.CONSTRAINTS:
        for side in ("pass", "fail"):
            a, b = old[f"{key}.{side}"], new[f"{key}.{side}"]
            assert (a["passed"], a["right"]) == (b["passed"], b["right"]), (key, side, a, b)


@pytest.mark.parametrize("what", ["library", "deck", "missing", "garbled", "nan"])
def test_stored_readings_of_another_library_or_deck_are_no_pass(what, tmp_path, monkeypatch):
    """The stored check holds only for the library and the decks it was read from: a copy of
    the library with one digit changed, a deck that renders otherwise (the store netlist with
    one more line), a missing or garbled readings file, and a reading that is not a number each
    give a problem that names the fix."""
    import json
    kit_name, corner = "sky130", "tt"
    text = lib_text(kit_name, corner)
    src = lc.stored_path(kit_name, corner)
    assert lc.stored(kit_name, corner, text, tmp_path / "ok")["problems"] == []
    cases = tmp_path / "cases"
    cases.mkdir()
    monkeypatch.setattr(lc, "CASES", cases)
    dst = lc.stored_path(kit_name, corner)
    rec = json.loads(src.read_text())
    if what == "library":
        m = re.search(r'cell_rise \(scalar\) \{ values \("([\d.]+)"\)', text)
        text = deliberate(text.replace(m.group(0), m.group(0).replace(m.group(1), m.group(1) + "1")), "one digit more")
    elif what == "deck":
        real = store.write_store
        monkeypatch.setattr(store, "write_store", lambda *a, **k: _one_more_line(real(*a, **k)))
    elif what == "garbled":
        dst.write_text(src.read_text()[:200])
    elif what == "nan":
        rec["readings"]["rising_edge.cell_fall"] = float("nan")
    if what in ("library", "deck", "nan"):
        dst.write_text(json.dumps(rec))
    problems = lc.stored(kit_name, corner, text, tmp_path / what)["problems"]
    assert problems, what
    if what != "nan":
        assert any("--write" in p for p in problems), problems
    else:
        assert any(p.startswith("rising_edge.cell_fall") for p in problems), problems


def _one_more_line(path):
    """DELIBERATE TEST BUG (tests/test_store_liberty.py): the store netlist the check includes
    with one comment line more, so that its deck's fingerprint moves."""
    p = Path(path)
    p.write_text(p.read_text() + "* deliberate test bug: one line more\n")
    return path


def deliberate(text: str, what: str) -> str:
    """A garbled copy of a library, its first line saying so."""
    return f"/* DELIBERATE TEST BUG (tests/test_store_liberty.py): {what}; not a library to use. */\n" + text


def set_value(text: str, ttype: str, table: str, factor: float | None = None, value: str | None = None) -> str:
    """The copy with one scalar table of one timing group scaled (or set)."""
    def sub(m):
        x = float(m.group(2))
        return f'{m.group(1)}{value if value is not None else f"{x * factor:.4f}"}{m.group(3)}'
    group = re.search(rf"timing_type : {ttype};.*?\n      \}}", text, re.S)
    inner = re.sub(rf'({table} \(scalar\) {{ values \(")([-\d.]+)("\))', sub, group.group(0))
    return text[:group.start()] + inner + text[group.end():]


def swap(text: str, ttype: str, a: str, b: str) -> str:
    group = re.search(rf"timing_type : {ttype};.*?\n      \}}", text, re.S)
    va = re.search(rf'{a} \(scalar\) {{ values \("([-\d.]+)"\)', group.group(0)).group(1)
    vb = re.search(rf'{b} \(scalar\) {{ values \("([-\d.]+)"\)', group.group(0)).group(1)
    return set_value(set_value(text, ttype, a, value=vb), ttype, b, value=va)


RISE_FALL = {"delay": ("rising_edge", "cell_rise", "cell_fall", lc.TOL_DELAY),
             "transition": ("rising_edge", "rise_transition", "fall_transition", lc.TOL_TRANSITION)}


@pytest.mark.parametrize("corner", POINTS)
def test_a_swapped_edge_fails_the_check(checked, corner):
    """cell_rise <-> cell_fall and rise_transition <-> fall_transition of sdout, on a copy.  A
    swap can be seen only where rise and fall differ by more than the two tolerances; every
    pair that does must fail, and at least one pair of every library does (the separations are
    in docs/store.md, "Liberty view").  The constraints' swaps are not planted here: the check's stimulus is set
    from them (test_a_constraint_x2_fails_the_check plants those)."""
    kit_name, r = checked_at(checked, corner)
    if listed(kit_name, corner):    # a listed library fails the check as it is (held): a garbled copy shows nothing more
        held(r["problems"], listed(kit_name, corner), f"{kit_name} {corner} (garbled copies not planted: the library is listed)")
        return
    text, rd = lib_text(kit_name, corner), r["readings"]
    lib = lc.entries(text)
    seen = 0
    for what, (ttype, a, b, tol) in RISE_FALL.items():
        va, vb = lib[f"{ttype}.{a}"], lib[f"{ttype}.{b}"]
        bad = deliberate(swap(text, ttype, a, b), f"sdout {a} and {b} swapped")
        problems = lc.check_text(bad, rd, kit_name, corner)
        if abs(va - vb) > tol * (va + vb) * 1.05:
            assert any(a in p or b in p for p in problems), (what, va, vb, problems)
            seen += 1
    assert seen >= 1, "no rise/fall pair of this library is far enough apart for a swap to show"


ENTRIES_X2 = [("rising_edge", "cell_rise"), ("rising_edge", "cell_fall"), ("rising_edge", "rise_transition"),
              ("rising_edge", "fall_transition")]


@pytest.mark.parametrize("corner", POINTS)
def test_a_value_x2_fails_the_check(checked, corner):
    """Each delay, transition, pin capacitance and rail leakage doubled, one at a time, on a
    copy (a rail under the floor of ngspice's current resolution is held to the floor instead:
    its x2 can pass, and the test says which)."""
    kit_name, r = checked_at(checked, corner)
    text, rd = lib_text(kit_name, corner), r["readings"]
    vdd = lc.check_point(kit_name, corner)[1]
    for ttype, table in ENTRIES_X2:
        bad = deliberate(set_value(text, ttype, table, factor=2.0), f"sdout {table} x 2")
        assert any(table in p for p in lc.check_text(bad, rd, kit_name, corner)), table
    for pin in ("sclk", "sdin"):
        bad = re.sub(rf"(pin \({pin}\) {{\n(?:.*\n)*?      capacitance : )([\d.]+);",
                     lambda m: f"{m.group(1)}{float(m.group(2)) * 2:.6f};", text, count=1)
        assert bad != text
        assert any(f"cap.{pin}" in p for p in lc.check_text(deliberate(bad, f"{pin} capacitance x 2"), rd, kit_name, corner))
    for rail in ("vdd", "vdd_p", "vdd_cell"):
        m = re.search(rf"related_pg_pin : {rail}; value : ([\d.]+);", text)
        x = float(m.group(1))
        bad = text.replace(m.group(0), f"related_pg_pin : {rail}; value : {2 * x:.4f};")
        bad = re.sub(r"cell_leakage_power : ([\d.]+);", lambda n: f"cell_leakage_power : {float(n.group(1)) + x:.4f};", bad)
        problems = lc.check_text(deliberate(bad, f"leakage of {rail} x 2"), rd, kit_name, corner)
        if x * 1e-9 > 2 * lc.LEAK_FLOOR * vdd:
            assert any(f"leakage.{rail}" in p for p in problems), (rail, x)


@pytest.mark.parametrize("corner", POINTS)
def test_a_missing_group_fails_the_check(checked, corner):
    kit_name, r = checked_at(checked, corner)
    text, rd = lib_text(kit_name, corner), r["readings"]
    cuts = {"the hold_rising timing group": re.compile(r"      timing \(\) \{\n        related_pin : \"sclk\";\n"
                                                       r"        timing_type : hold_rising;.*?\n      \}\n", re.S),
            "the vdd_p leakage group": re.compile(r"    leakage_power \(\) \{ related_pg_pin : vdd_p; [^}]*\}\n"),
            "sdout's fall_transition table": re.compile(r"        fall_transition \(scalar\) [^\n]*\n"),
            "sclk's capacitance": re.compile(r"(?<=clock : true;\n)      capacitance : [\d.]+;\n")}
    for what, rx in cuts.items():
        bad, n = rx.subn("", text, count=1)
        assert n == 1, what
        problems = lc.check_text(deliberate(bad, f"{what} removed"), rd, kit_name, corner)
        assert problems and "unreadable library" in problems[0], (what, problems)


@pytest.mark.parametrize("corner", POINTS)
def test_the_better_leakage_state_for_the_worse_fails_the_check(checked, corner):
    """Each rail written with the cells in their better state (the check's reading of that
    state) in place of the worse: fails wherever the two states differ by more than the
    tolerance (docs/store.md, "Liberty view", gives both states of every library).  Where they
    differ less, the library's entry is within the tolerance of both: which state it took
    cannot move it past the check (the choice itself is held on planted unequal states, both
    orders: test_the_characteriser_writes_the_worse_cell_state_per_rail)."""
    kit_name, r = checked_at(checked, corner)
    if listed(kit_name, corner):    # a listed library fails the check as it is (held): a garbled copy shows nothing more
        held(r["problems"], listed(kit_name, corner), f"{kit_name} {corner} (garbled copies not planted: the library is listed)")
        return
    text, rd = lib_text(kit_name, corner), r["readings"]
    st = rd["leak_states"]
    lib = lc.entries(text)
    vdd = lc.check_point(kit_name, corner)[1]
    for rail in ("vdd_p", "vdd_cell"):
        lo, hi = sorted((st[0][rail], st[1][rail]))
        if hi - lo <= 2.2 * lc.TOL_LEAK * hi:
            for x in (lo, hi):
                assert abs(lib[f"leakage.{rail}"] - x) <= max(lc.TOL_LEAK * x, lc.LEAK_FLOOR * vdd), (rail, x)
            continue
        m = re.search(rf"related_pg_pin : {rail}; value : ([\d.]+);", text)
        bad = text.replace(m.group(0), f"related_pg_pin : {rail}; value : {lo * 1e9:.4f};")
        bad = re.sub(r"cell_leakage_power : ([\d.]+);",
                     lambda n: f"cell_leakage_power : {float(n.group(1)) - float(m.group(1)) + lo * 1e9:.4f};", bad)
        problems = lc.check_text(deliberate(bad, f"leakage of {rail}: the better cell state"), rd, kit_name, corner)
        assert any(f"leakage.{rail}" in p for p in problems), (rail, lo, hi)


def test_a_constraint_x2_fails_the_check(tmp_path):
    """A setup and a hold constraint doubled on a copy of the sky130 tt library (of each kind
    the one of larger size, so that doubling moves it past the check's window): the check's
    timing deck rerun on the copy (the constraints set its stimulus), testing those two alone;
    both fail on the side a doubled value must (a positive one too large, a negative one too
    small).  Cost: one shortened timing deck (sky130 tt; docs/store.md, "Liberty view")."""
    text = lib_text("sky130", "tt")
    lib = lc.entries(text)
    keys = tuple(max((k for k, (kind, _) in lc.CONSTRAINTS.items() if kind == want), key=lambda k: abs(lib[k]))
                 for want in ("setup", "hold"))
    for k in keys:
        assert abs(lib[k]) > lc.FINE_STEP + 2 * lc.TOL_CONSTRAINT, (k, lib[k])
    bad = text
    for k in keys:
        ttype, table = k.split(".")
        bad = set_value(bad, ttype, table, factor=2.0)
    bad = deliberate(bad, f"{keys[0]} and {keys[1]} x 2")
    res = lc.run_checks({("sky130", "tt"): bad}, tmp_path, leak=False, only=keys)[("sky130", "tt")]
    for k in keys:
        side = "too large" if lib[k] > 0 else "too small"
        assert any(p.startswith(k) and side in p for p in res["problems"]), (k, side, res["problems"])


# ------------------------------------------------------------------------------ the check's own logic
def planted(lib: dict, scale: dict | None = None) -> dict:
    """Readings equal to a library's entries (every constraint test on its right side), with
    some entries scaled."""
    rd = {"problems": [], "leak_states": {s: {r: lib[f"leakage.{r}"] for r in ("vdd", "vdd_p", "vdd_cell")} for s in (0, 1)}}
    for k in lc.tols_keys():
        rd[k] = lib[k] * (scale or {}).get(k, 1.0)
    for key in lc.CONSTRAINTS:
        rd[f"{key}.pass"] = dict(right=True, pushout=0.05, passed=True)
        rd[f"{key}.fail"] = dict(right=False, pushout=None, passed=False)
    return rd


@pytest.mark.parametrize("key", lc.tols_keys())
def test_each_entry_just_past_its_tolerance_fails_alone(key):
    """Through the real comparison: one entry measured just past its tolerance, above and
    below, fails (and names it) while the rest pass; just inside, it passes."""
    text = lib_text("sky130", "tt")
    lib = lc.entries(text)
    tol = lc.tolerance(key)
    assert lc.compare(lib, planted(lib), "sky130", "tt") == []
    for side in (+1, -1):
        # the check holds |lib - got| <= tol x got: got = lib / (1 -+ tol) is the edge
        past = 1 / (1 - side * tol * 1.02)
        inside = 1 / (1 - side * tol * 0.98)
        problems = lc.compare(lib, planted(lib, {key: past}), "sky130", "tt")
        if abs(lib[key] - lib[key] * past) > lc.floor(key, 1.8):
            assert len(problems) == 1 and problems[0].startswith(key), (side, problems)
        assert lc.compare(lib, planted(lib, {key: inside}), "sky130", "tt") == [], side


@pytest.mark.parametrize("key", list(lc.CONSTRAINTS))
@pytest.mark.parametrize("side", ["pass", "fail"])
def test_each_constraint_test_on_its_wrong_side_fails_alone(key, side):
    lib = lc.entries(lib_text("sg13g2", "tt"))
    rd = planted(lib)
    rd[f"{key}.{side}"] = dict(right=side == "fail", pushout=0.2 if side == "pass" else 0.03, passed=side == "fail")
    problems = lc.compare(lib, rd, "sg13g2", "tt")
    assert len(problems) == 1 and problems[0].startswith(key), problems


def test_each_term_of_the_verdict_fails_alone():
    """The conditions, the header's push-out criterion, the leakage sum, a reading not taken and
    a deck that failed: each alone fails the comparison, the rest passing."""
    lib = lc.entries(lib_text("sg13g2", "tt"))
    rd = planted(lib)
    assert lc.compare(lib, rd, "sg13g2", "tt") == []
    cases = [(dict(lib, op_voltage=lib["op_voltage"] * 1.1), rd, "operating conditions"),
             (dict(lib, op_temperature=lib["op_temperature"] + 1), rd, "operating conditions"),
             (dict(lib, corner="ss"), rd, "operating conditions"),
             (dict(lib, pushout=0.2), rd, "push-out"),
             (dict(lib, cell_leakage_power=lib["cell_leakage_power"] * 1.01), rd, "cell_leakage_power"),
             (lib, dict(rd, **{"cap.sclk": None}), "cap.sclk: not measured"),
             (lib, dict(rd, problems=["check_x_leak failed: see ..."]), "failed")]
    for bad_lib, bad_rd, what in cases:
        problems = lc.compare(bad_lib, bad_rd, "sg13g2", "tt")
        assert len(problems) == 1 and what in problems[0], (what, problems)


def test_a_failed_deck_or_an_unread_number_is_no_pass():
    res = _leak_results(1.8, 1e-10, 1e-10, 1e-10, 1e-10)
    rd = lc.readings(_Run("leak", res, ok=False), _Run("timing", {}, ok=False), 1.8, 0.1)
    assert sum("failed" in p for p in rd["problems"]) == 2
    rd = lc.readings(_Run("leak", dict(res, src_p=lc.NOT_MEASURED)), _Run("timing", {}), 1.8, 0.1)
    assert rd.get("leakage.vdd_p") is None and any("not read" in p for p in rd["problems"])
    rd = lc.readings(_Run("leak", res), _Run("timing", {"d_rise": lc.NOT_MEASURED, "cq_setup1_pass": 2e-10,
                                                       "v_setup1_pass": lc.NOT_MEASURED, "ref_rise": 2e-10}), 1.8, 0.1)
    assert rd["rising_edge.cell_rise"] is None
    assert rd["setup_rising.rise_constraint.pass"]["passed"] is False


class _Run:
    def __init__(self, name, results, ok=True):
        self.name, self.results, self.ok, self.folder, self.cpu = name, results, ok, Path("."), 0.0


def _leak_results(vdd, c0, c1, r0, r1):
    res = {"src_vdd": -1e-10, "src_p": -(2e-9 + r0 + r1), "src_c0": -c0, "src_c1": -c1, "i_r0": r0, "i_r1": r1,
           "q_sclk": -20e-15 * vdd, "q_sdin": -1e-15 * vdd, "q0": 0.0, "q1": vdd, "rst_end": vdd}
    for b in range(16):
        res.update({f"sq_{b}": 0.0, f"dout_{b}": 0.0})
    return res


@pytest.mark.parametrize("order", ["state 1 leaks more", "state 0 leaks more"])
def test_the_check_reads_the_worse_cell_state_per_rail(order):
    """Unequal states, both orders: the check's reading of each rail is the larger."""
    big, small = 3e-10, 1e-10
    c0, c1, r0, r1 = (small, big, small, big) if order == "state 1 leaks more" else (big, small, big, small)
    rd = lc.readings(_Run("leak", _leak_results(1.8, c0, c1, r0, r1)), _Run("timing", {}), 1.8, 0.1)
    assert rd["leakage.vdd_cell"] == pytest.approx(big * 1.8)
    assert rd["leakage.vdd_p"] == pytest.approx((2e-9 + big) * 1.8)


def test_the_check_refuses_an_operating_point_off_its_states():
    res = _leak_results(1.8, 1e-10, 1e-10, 1e-10, 1e-10)
    for node, v in (("q1", 0.9), ("q0", 1.8), ("sq_7", 1.8), ("dout_3", 1.8), ("q1", -999.0), ("rst_end", 1.7)):
        bad = dict(res, **{node: v})      # a cell group, a loader stage or a latch off its state
        rd = lc.readings(_Run("leak", bad), _Run("timing", {}), 1.8, 0.1)
        assert any("does not hold the states" in p or "ended at" in p for p in rd["problems"]), node
    assert lc.readings(_Run("leak", res), _Run("timing", {}), 1.8, 0.1)["problems"] == []
    # every output latch at 1 is a state of the idle store (what the last read left): read
    ones = dict(res, **{f"dout_{b}": 1.8 for b in range(16)})
    rd = lc.readings(_Run("leak", ones), _Run("timing", {}), 1.8, 0.1)
    assert rd["problems"] == [] and rd["latches"] == 1
    assert lc.readings(_Run("leak", res), _Run("timing", {}), 1.8, 0.1)["latches"] == 0


# ------------------------------------------------------------------------------ the characteriser's choices
@pytest.mark.parametrize("order", ["far to near", "near to far"])
def test_the_constraint_is_the_least_distance_of_the_passing_run(order):
    """A sweep that passes at 100 and 80 ps, fails at 60 ps and passes again (by chance) at
    40 ps: the constraint is 80 ps, not the least pass (40) nor the greatest (100), in
    whichever order the points come."""
    pts = [(100e-12, True), (80e-12, True), (60e-12, False), (40e-12, True)]
    if order == "near to far":
        pts = pts[::-1]
    assert liberty.least_passing(pts) == 80e-12
    # no failure seen (the limit below the sweep) and a failure at the farthest point: no limit
    assert liberty.least_passing([(d, True) for d, _ in pts]) is None
    assert liberty.least_passing([(100e-12, False), (80e-12, True)]) is None


def test_hold_and_setup_are_named_by_the_data_pins_edge():
    """Liberty: setup rise = data rising before the edge (1 captured); hold rise = data rising
    after the edge (0 held).  The characteriser and the check name them alike."""
    assert liberty.CONSTRAINTS == {("setup", 1): "setup_rise", ("setup", 0): "setup_fall",
                                   ("hold", 0): "hold_rise", ("hold", 1): "hold_fall"}
    assert lc.CONSTRAINTS["hold_rising.rise_constraint"] == ("hold", 0)
    assert lc.CONSTRAINTS["setup_rising.rise_constraint"] == ("setup", 1)


@pytest.mark.parametrize("order", ["state 1 leaks more", "state 0 leaks more"])
def test_the_characteriser_writes_the_worse_cell_state_per_rail(order):
    """store.cell_leak_worse, what liberty.leakage reads through store.read_cell: each figure
    the larger of the two states, per supply, whichever state it is."""
    hi, lo = {"leak": 5.0, "leakr": 4.0, "lc": 3.0, "lb": 2.0}, {"leak": 1.0, "leakr": 0.5, "lc": 0.3, "lb": 0.2}
    one, zero = (hi, lo) if order == "state 1 leaks more" else (lo, hi)
    at = lambda col, v: (one if col.endswith("1") else zero)[col[:-1]] * v
    w = store.cell_leak_worse(at, [1.0, 2.0])
    assert w["leak"] == {1.0: 5.0, 2.0: 10.0} and w["leak_ret"] == {1.0: 4.0, 2.0: 8.0}
    assert w["rail"] == {1.0: dict(cell=3.0, rbl=2.0), 2.0: dict(cell=6.0, rbl=4.0)}
    # a state not read (nan) in either place leaves the figure undecided, never the other state's
    import math
    for col in ("lc0", "lc1", "lb0", "lb1"):
        bad = lambda c, v, col=col: math.nan if c == col else at(c, v)
        rail = store.cell_leak_worse(bad, [1.0])["rail"][1.0]
        assert math.isnan(rail["cell" if col.startswith("lc") else "rbl"]), col


# ------------------------------------------------------------------------------ the reader
def test_the_check_refuses_what_it_cannot_read():
    text = lib_text("sky130", "tt")
    for bad in (text.rsplit("}", 1)[0], text.replace("capacitance : 0.", "capacitance : x0."),
                text.replace("time_unit : \"1ns\"", "time_unit : \"1us\""),
                text.replace("input edges", "input slopes"),
                re.sub(r'cell_rise \(scalar\) \{ values \("[-\d.]+"\)', 'cell_rise (scalar) { values ("nan")', text)):
        with pytest.raises(lc.LibertyError):
            lc.entries(bad)


# ------------------------------------------------------------------------------ the writer
def _record(**over) -> dict:
    """A characterisation record as liberty.characterise writes it (SI units), every figure
    finite and distinct."""
    r = dict(corner="ss", temp=-15.0, supply="min", vdd=1.62, setup_rise=61e-12, setup_fall=83e-12,
             hold_rise=-21e-12, hold_fall=12e-12, clk_out_rise=0.39e-9, clk_out_fall=0.45e-9,
             out_trans_rise=0.071e-9, out_trans_fall=0.043e-9, cap_sclk=21e-15, cap_sdin=1.7e-15,
             leak=dict(vdd=0.11e-9, p=1.3e-9, cell=0.07e-9), wrong_far=[])
    r.update(over)
    return r


def test_the_writer_writes_every_figure_it_is_given():
    """Round trip through the check's own reader: each entry is the record's, in its place."""
    from cotile.kits import get_kit
    e = lc.entries(liberty.write_lib(get_kit("sky130"), _record()))
    want = {"setup_rising.rise_constraint": 61e-12, "setup_rising.fall_constraint": 83e-12,
            "hold_rising.rise_constraint": -21e-12, "hold_rising.fall_constraint": 12e-12,
            "rising_edge.cell_rise": 0.39e-9, "rising_edge.cell_fall": 0.45e-9,
            "rising_edge.rise_transition": 0.071e-9, "rising_edge.fall_transition": 0.043e-9,
            "cap.sclk": 21e-15, "cap.sdin": 1.7e-15, "leakage.vdd": 0.11e-9 * 1.62,
            "leakage.vdd_p": 1.3e-9 * 1.62, "leakage.vdd_cell": 0.07e-9 * 1.62, "op_voltage": 1.62,
            "op_temperature": -15.0}
    for k, w in want.items():
        assert e[k] == pytest.approx(w, rel=2e-3, abs=1e-16), k


NUMBERS = ["setup_rise", "setup_fall", "hold_rise", "hold_fall", "clk_out_rise", "clk_out_fall", "out_trans_rise",
           "out_trans_fall", "cap_sclk", "cap_sdin", "vdd", "temp", "leak.vdd", "leak.p", "leak.cell"]


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf"), None], ids=["nan", "inf", "-inf", "None"])
@pytest.mark.parametrize("key", NUMBERS)
def test_the_writer_refuses_a_figure_that_is_not_a_finite_number(key, bad):
    """A reading that failed is never written as a value (the writer printed "nan", which
    OpenSTA reads): write_lib stops, naming the figure."""
    from cotile.kits import get_kit
    r = _record()
    if key.startswith("leak."):
        r["leak"] = dict(r["leak"], **{key[5:]: bad})
    else:
        r[key] = bad
    with pytest.raises(liberty.NotANumber, match=re.escape(key.split(".")[0] if key.startswith("leak.") else key)):
        liberty.write_lib(get_kit("sky130"), r)


@pytest.mark.parametrize("kit_name,corner", PAIRS)
def test_the_writer_puts_each_library_at_its_spec_point(kit_name, corner):
    """write_lib on a record at the point characterise runs (liberty.point): the header and the
    operating conditions are spec/conditions.toml's, read here with tomllib."""
    from cotile.kits import get_kit
    temp, supply, v = liberty.point(kit_name, corner)
    text = liberty.write_lib(get_kit(kit_name), _record(corner=corner, temp=temp, supply=supply, vdd=v))
    assert header_problems(text, kit_name, corner) == []


def test_a_non_finite_figure_stops_the_writer_with_one_line(tmp_path, monkeypatch, capsys):
    """python -m cotile.views.liberty --rewrite on records where one figure is nan: exit 1, one
    line naming it, and no library written (the others neither)."""
    import json
    monkeypatch.setattr(store, "store_dir", lambda kit_name: tmp_path / kit_name)
    monkeypatch.setattr(liberty, "lib_path", lambda kit_name, corner: tmp_path / f"store_{kit_name}_{corner}.lib")
    (tmp_path / "sky130" / "liberty").mkdir(parents=True)
    for cn, p in POINTS.items():
        r = _record(corner=cn, temp=p["temp"], supply=p["supply"], vdd=volts("sky130", p["supply"]))
        if cn == "ff":
            r["clk_out_fall"] = float("nan")
        (tmp_path / "sky130" / "liberty" / f"{cn}.json").write_text(json.dumps(r))
    assert liberty.main(["--kit", "sky130", "--rewrite"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "clk_out_fall" in err[0] and "ff" in err[0], err
    assert not list(tmp_path.glob("*.lib"))
    # the same records, finite: every library written
    r = json.loads((tmp_path / "sky130" / "liberty" / "ff.json").read_text())
    r["clk_out_fall"] = 0.45e-9
    (tmp_path / "sky130" / "liberty" / "ff.json").write_text(json.dumps(r))
    assert liberty.main(["--kit", "sky130", "--rewrite"]) == 0
    assert len(list(tmp_path.glob("*.lib"))) == 3


@pytest.mark.parametrize("kit_name,corner", PAIRS)
def test_the_header_states_the_retention_supply_of_spec(kit_name, corner):
    """The header's v_ret is spec/store.toml's [design.<kit>] (issue 31 raised it)."""
    v_ret = tomllib.loads((ROOT / "spec" / "store.toml").read_text())["design"][kit_name]["v_ret"]
    text = lib_text(kit_name, corner)
    m = re.search(r"Retention supply of the store: v_ret = ([\d.]+) V \(spec/store.toml \[design\.(\w+)\]\)", text)
    ok = bool(m and float(m.group(1)) == v_ret and m.group(2) == kit_name)
    assert ok, (m and m.group(0), v_ret)


# ------------------------------------------------------------------------------ the characteriser's reading
@pytest.mark.parametrize("direction", [1, -1])
def test_a_crossing_through_a_sample_is_seen_once(direction):
    """liberty._crossings: a clock edge whose midpoint falls on a simulator point (the fine
    deck forces one every 10 ps, on each edge's midpoint) is one crossing at that point; the
    product of signs saw none there, and the capture was read against the edge before."""
    import numpy as np
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 0.0, 0.9, 1.8, 1.8]) if direction > 0 else np.array([1.8, 1.8, 0.9, 0.0, 0.0])
    assert liberty._crossings(t, y, 0.9) == [(2.0, direction)]
    # and between samples, as before
    assert liberty._crossings(t, np.array([0.0, 0.0, 0.6, 1.8, 1.8]) if direction > 0
                              else np.array([1.8, 1.8, 1.2, 0.0, 0.0]), 0.9) == [(pytest.approx(2.25), direction)]


def test_a_fine_sweep_that_passes_down_to_its_end_is_bounded_by_the_coarse_failure():
    """The fine sweep ends one fine step above the coarse point that failed: passing at every
    fine point, the limit is its nearest point, not 'no limit' (read_lib's fails_at)."""
    fine = [(-30e-12 - 2e-12 * j, True) for j in range(15)]            # -30 .. -58 ps, all pass
    assert liberty.least_passing(fine) is None
    assert liberty.least_passing(fine + [(-60e-12, False)]) == pytest.approx(-58e-12)
    # a failure inside the fine sweep decides as before, the bound changes nothing
    inside = [(d, d > -47e-12) for d, _ in fine]
    assert liberty.least_passing(inside + [(-60e-12, False)]) == liberty.least_passing(inside) == pytest.approx(-46e-12)


def test_reuse_reads_only_a_deck_run_with_the_same_deck_and_stimulus(tmp_path, monkeypatch):
    """--reuse: a serial-interface deck is read from its folder only where the folder holds the
    same deck and the same stimulus and a finished run; a changed stimulus, a failed log or a
    missing wave runs it again."""
    from cotile.kits import get_kit
    from cotile.sim import ngspice
    kit = get_kit("sky130")
    net = tmp_path / "net.sp"
    net.write_text("* stand-in netlist\n")
    ran = []
    monkeypatch.setattr(ngspice, "run_many", lambda cases, kit, label, timeout=0: {
        n: ngspice.Run(name=n, folder=f, ok=True, seconds=0.0, cpu=1.0) for n, f, _ in cases if not ran.append(n)})

    def case(vdd):
        return liberty.lib_case(kit, "tt", 27.0, vdd, tmp_path, net, liberty.Stim(vdd).build())

    c = case(1.8)
    (c[1] / "deck.cir").write_text(c[2])
    (c[1] / "wave.txt").write_text("time v(sclk)\n0 0\n")
    (c[1] / "ngspice.log").write_text("RESULT q_sclk -3.6e-14\n")
    c = case(1.8)
    out = liberty.run_cases([c], kit, "t", reuse=True)
    assert ran == [] and out["lib_tt"].reused and out["lib_tt"].results["q_sclk"] == -3.6e-14
    assert liberty.run_cases([case(1.8)], kit, "t", reuse=False) and ran == ["lib_tt"]
    ran.clear()
    c = case(1.62)                       # another stimulus (and deck) in the same folder
    liberty.run_cases([c], kit, "t", reuse=True)
    assert ran == ["lib_tt"]
    ran.clear()
    (c[1] / "deck.cir").write_text(c[2])
    for log, wave in (("timestep too small\n", True), ("RESULT x 1\n", False)):
        (c[1] / "ngspice.log").write_text(log)
        if not wave:
            (c[1] / "wave.txt").unlink(missing_ok=True)
        liberty.run_cases([case(1.62)], kit, "t", reuse=True)
        assert ran == ["lib_tt"], log
        ran.clear()


def test_a_listed_library_must_still_miss_and_an_unlisted_one_must_hold():
    """held(): unlisted, a problem fails and none passes; listed, none fails (the row is stale)
    and a problem passes as the listed miss."""
    held([], [], "x")
    with pytest.raises(AssertionError):
        held(["a problem"], [], "x")
    held(["a problem"], [{"id": "row_x"}], "x")
    with pytest.raises(AssertionError):
        held([], [{"id": "row_x"}], "x")
