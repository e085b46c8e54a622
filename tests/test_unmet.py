"""spec/unmet.toml, the one list of what is not met (issue 11), and cotile/unmet.py.

Fast: the committed list follows its schema (and a malformed row of each kind fails), its figure
rows say what the committed pages say, the look-up and reconciliation the bench tests use, the
release rule on small synthetic lists, `make unmet` and `make release`, and no other list of
forgiven misses is left in the project."""
import datetime
import subprocess
import sys
from pathlib import Path

import pytest

from cotile import unmet

ROOT = Path(__file__).resolve().parents[1]

FIGURE = '''
[[unmet]]
id = "sky130_osc_i_typ_x"
kind = "figure"
kit = "sky130"
block = "osc"
view = "schematic"
row = "i_typ"
corner = "tt"
limit = { max = 100.0 }
best = { value = 108.9, unit = "nA" }
measured = 2026-12-16
command = "make check KIT=sky130"
why = "reason"
'''

NOT_BUILT = '''
[[unmet]]
id = "next_thing"
kind = "not_built"
kit = "all"
block = "osc"
what = "a thing"
brief = "the brief's words"
command = "make thing"
'''

ATTEMPT = '''
[[unmet.attempt]]
date = 2026-12-1{n}
tried = "try {n}"
result = "result {n}"
'''

OUT_OF_REACH = '''
[unmet.out_of_reach]
analysis = "why it cannot be met with this kit"
'''


def _rows(text):
    return unmet.parse(text)


# ----------------------------------------------------------------------------- the committed list
def test_the_committed_list_follows_the_schema():
    rows = unmet.load()
    assert rows, "an empty list: every part built and met (then remove this assert)"
    assert len({r["id"] for r in rows}) == len(rows)
    for r in rows:
        assert r["kind"] in unmet.KINDS


def test_figure_rows_say_what_their_pages_say():
    """A figure row that names its committed page holds the page's figure (a page regenerated with
    another figure makes the row be updated with it)."""
    named = 0
    for r in unmet.load():
        if r["kind"] != "figure" or "source" not in r:
            continue
        named += 1
        text = (ROOT / r["source"]).read_text()
        v = r["best"]["value"]
        shown = f"{v:g}" if isinstance(v, (int, float)) else v
        assert shown in text, f"{r['id']}: {shown} not in {r['source']}"
    assert named >= 5      # the rows that name a page (7 until the extracted ff rows were met, issue 33)


def test_the_brief_current_figure_is_listed_where_it_misses():
    """Issue 11 item 9: the brief's 100 nA at tt, 37 C, nominal VDD is a spec row of its own, with
    the schematic misses of both kits and the extracted SKY130 miss in the list."""
    listed = {(r["kit"], r["view"]) for r in unmet.load() if r["kind"] == "figure" and r["row"] == "i_typ"}
    assert {("sky130", "schematic"), ("sg13g2", "schematic"), ("sky130", "extracted")} <= listed


def test_the_brief_parts_not_built_are_listed():
    """Until they are built: the SG13G2 layouts, the top-level bench on extracted views of each kit,
    and the brief's three next releases."""
    rows = unmet.load()
    todo = {(r["kit"], r["block"], r.get("view")) for r in rows if r["kind"] == "not_built"}
    assert {("sg13g2", "osc", "extracted"), ("sg13g2", "store", "extracted"),
            ("sky130", "top", "extracted"), ("sg13g2", "top", "extracted")} <= todo
    what = " ".join(r["what"] for r in rows if r["kind"] == "not_built" and r["kit"] == "all")
    for words in ("10T cell", "capacitor-trim", "second frequency"):
        assert words in what


# ----------------------------------------------------------------------------- schema
SUITE = """
[[unmet]]
id = "ci_cpu_budget_x"
kind = "figure"
kit = "all"
block = "ci"
row = "cpu_budget"
limit = { max = 80.0 }
best = { value = 90.0, unit = "CPU-min" }
measured = 2026-12-18
command = "bash .ci/run"
why = "reason"
"""


def test_a_figure_of_the_suite_has_no_kit_and_no_view():
    rows = _rows(SUITE)
    assert rows[0]["block"] == "ci" and "view" not in rows[0]
    assert unmet.find("all", "ci", row="cpu_budget", rows=rows) == rows
    assert "ci_cpu_budget_x" in unmet.table(rows)


def test_synthetic_rows_parse():
    rows = _rows(FIGURE + ATTEMPT.format(n=1) + NOT_BUILT + OUT_OF_REACH)
    assert [r["id"] for r in rows] == ["sky130_osc_i_typ_x", "next_thing"]
    assert rows[0]["measured"] == datetime.date(2026, 12, 16)
    assert rows[0]["attempt"][0]["tried"] == "try 1"
    assert rows[1]["out_of_reach"]["analysis"].startswith("why")
    assert _rows("") == []


@pytest.mark.parametrize("text, words", [
    (FIGURE.replace('kit = "sky130"', 'kit = "nokit"'), "kit 'nokit'"),
    (FIGURE.replace('kind = "figure"', 'kind = "wish"'), "kind 'wish'"),
    (FIGURE.replace('command = "make check KIT=sky130"\n', ''), "lacks command"),
    (FIGURE.replace('why = "reason"\n', ''), "lacks why"),
    (FIGURE.replace('measured = 2026-12-16', 'measured = "2026-12-16"'), "measured must be a TOML date"),
    (FIGURE.replace('limit = { max = 100.0 }', 'limit = { max = 150.0 }'), "differs from spec row i_typ"),
    (FIGURE.replace('best = { value = 108.9, unit = "nA" }', 'best = { value = 108.9 }'), "best must be"),
    (FIGURE.replace('view = "schematic"', 'view = "drawn"'), "view 'drawn'"),
    (FIGURE.replace('corner = "tt"', 'corner = "hot"'), "corner 'hot'"),
    (FIGURE.replace('id = "sky130_osc_i_typ_x"', 'id = "Sky130 row"'), "id must be"),
    (FIGURE + 'samples = [-1]\n', "samples must be"),
    (FIGURE + 'source = "datasheets/nokit/none.md"\n', "is not a file"),
    (FIGURE + 'note = "extra"\n', "unknown field(s) note"),
    (FIGURE + FIGURE, "id used twice"),
    (FIGURE + ATTEMPT.format(n=1).replace('result = "result 1"\n', ''), "exactly date, tried, result"),
    (FIGURE + ATTEMPT.format(n=1).replace('date = 2026-12-11', 'date = "yesterday"'), "date must be a TOML date"),
    (FIGURE + '[unmet.out_of_reach]\nanalysis = ""\n', "out_of_reach must hold"),
    (NOT_BUILT.replace('brief = "the brief\'s words"\n', ''), "lacks brief"),
    (NOT_BUILT.replace('command = "make thing"', 'command = ""'), "command must be non-empty"),
    (NOT_BUILT + 'best = { value = 1, unit = "x" }\n', "unknown field(s) best"),
    (FIGURE.replace('kit = "sky130"', 'kit = "all"'), "kit 'all'"),       # a figure belongs to one kit
    (SUITE.replace('kit = "all"', 'kit = "sky130"'), "kit 'sky130'"),     # ... but the suite's CPU to none
    (SUITE.replace('why = "reason"\n', ''), "lacks why"),
    ('[[known]]\nid = "x"\n', "unknown key"),
    ('unmet = 3\n', "array of tables"),
])
def test_a_malformed_row_fails(text, words):
    with pytest.raises(unmet.UnmetError) as e:
        unmet.parse(text)
    assert words in str(e.value), str(e.value)


def test_a_malformed_file_is_refused_by_the_command(tmp_path, capsys):
    bad = tmp_path / "unmet.toml"
    bad.write_text(FIGURE.replace('kit = "sky130"', 'kit = "nokit"'))
    for action in ("table", "release", "check"):
        assert unmet.main([action, "--file", str(bad)]) == 2
    assert "kit 'nokit'" in capsys.readouterr().err


# ----------------------------------------------------------------------------- release rule
def _release(tmp_path, text):
    f = tmp_path / "unmet.toml"
    f.write_text(text)
    out = subprocess.run([sys.executable, "-m", "cotile.unmet", "release", "--file", str(f)], cwd=ROOT,
                         capture_output=True, text=True)
    return out.returncode, [ln for ln in out.stdout.splitlines() if ln.strip()]


def test_release_allowed_on_an_empty_list(tmp_path):
    rc, lines = _release(tmp_path, "# nothing left\n")
    assert rc == 0 and lines == ["release allowed: the unmet list is empty"]


def test_release_refused_by_one_row(tmp_path):
    rc, lines = _release(tmp_path, FIGURE)
    assert rc == 1 and len(lines) == 1 and lines[0].startswith("sky130_osc_i_typ_x: ")


def test_release_allowed_past_a_row_out_of_reach_with_three_attempts(tmp_path):
    text = FIGURE + "".join(ATTEMPT.format(n=n) for n in (1, 2, 3)) + OUT_OF_REACH
    rc, lines = _release(tmp_path, text)
    assert rc == 0 and lines[0].startswith("release allowed"), lines


def test_release_refused_out_of_reach_with_two_attempts(tmp_path):
    text = FIGURE + "".join(ATTEMPT.format(n=n) for n in (1, 2)) + OUT_OF_REACH
    rc, lines = _release(tmp_path, text)
    assert rc == 1 and len(lines) == 1 and "2 attempt(s): needs 3" in lines[0]


def test_release_refused_with_three_attempts_but_no_analysis(tmp_path):
    rc, lines = _release(tmp_path, FIGURE + "".join(ATTEMPT.format(n=n) for n in (1, 2, 3)) + NOT_BUILT)
    assert rc == 1 and [ln.split(":")[0] for ln in lines] == ["sky130_osc_i_typ_x", "next_thing"]


def test_make_unmet_and_make_release():
    """make unmet prints every row and exits 0; make release fails with one line per blocking row
    of the committed list (and passes when none blocks)."""
    rows = unmet.load()
    out = subprocess.run(["make", "-s", "unmet"], cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    for r in rows:
        assert f"| {r['id']} |" in out.stdout
    rel = subprocess.run(["make", "-s", "release"], cwd=ROOT, capture_output=True, text=True)
    blocking = unmet.blocking(rows)
    assert (rel.returncode != 0) == bool(blocking)
    if blocking:
        assert rel.stdout.splitlines() == blocking
    else:
        assert rel.stdout.startswith("release allowed")


# ----------------------------------------------------------------------------- look-up, reconcile
def test_find_fills_absent_fields_as_wildcards():
    rows = _rows(FIGURE + NOT_BUILT)
    assert [r["id"] for r in unmet.find("sky130", "osc", "schematic", "i_typ", "tt", rows=rows)] == \
        ["sky130_osc_i_typ_x", "next_thing"]
    assert [r["id"] for r in unmet.find("sg13g2", "osc", "extracted", rows=rows)] == ["next_thing"]
    assert unmet.find("sky130", "osc", "schematic", "i_typ", "ff", kinds=("figure",), rows=rows) == []
    assert unmet.find("sky130", "store", rows=rows) == []


def test_reconcile_fails_an_unlisted_miss_and_a_listed_pass():
    rows = _rows(FIGURE)
    ok = unmet.reconcile("sky130", "osc", "schematic", {("i_typ", None): False, ("f_trim", None): True}, rows)
    assert ok == []
    new = unmet.reconcile("sky130", "osc", "schematic", {("i_typ", None): False, ("f_trim", None): False}, rows)
    assert len(new) == 1 and "f_trim misses" in new[0]
    stale = unmet.reconcile("sky130", "osc", "schematic", {("i_typ", None): True}, rows)
    assert len(stale) == 1 and stale[0].startswith("sky130_osc_i_typ_x: listed")
    # another kit, another view: the row does not forgive there
    assert unmet.reconcile("sg13g2", "osc", "schematic", {("i_typ", None): False}, rows)
    assert unmet.reconcile("sky130", "osc", "extracted", {("i_typ", None): False}, rows)


def test_reconcile_by_corner_and_sample():
    rows = _rows(FIGURE + FIGURE.replace('id = "sky130_osc_i_typ_x"', 'id = "mc_x"')
                 .replace('row = "i_typ"', 'row = "mc_ladder"').replace('corner = "tt"\n', 'samples = [16]\n')
                 .replace('limit = { max = 100.0 }', 'limit = "monotonic"'))
    # the row listed at tt does not cover ff; a corner not measured leaves the row alone
    assert unmet.reconcile("sky130", "osc", "schematic", {("i_typ", "ff"): False}, rows)
    assert unmet.reconcile("sky130", "osc", "schematic", {("i_typ", "tt"): False}, rows) == []
    # samples 0..4 measured and passing: the row of sample 16 is out of this run's scope
    v = {("mc_ladder", i): True for i in range(5)}
    assert unmet.reconcile("sky130", "osc", "schematic", v, rows) == []
    assert unmet.reconcile("sky130", "osc", "schematic", {**v, ("mc_ladder", 3): False}, rows)
    assert unmet.reconcile("sky130", "osc", "schematic", {("mc_ladder", 16): False}, rows) == []
    assert unmet.reconcile("sky130", "osc", "schematic", {("mc_ladder", 16): True}, rows)


def test_the_table_and_the_page_lines_name_every_row():
    rows = _rows(FIGURE + NOT_BUILT)
    t = unmet.table(rows)
    assert "| sky130_osc_i_typ_x | sky130 | osc | schematic | tt | i_typ | <= 100 nA | 108.9 nA | 2026-12-16 | 0 |" in t
    assert "| next_thing | all | osc | - | a thing | make thing |" in t
    assert t.endswith("release: refused (2 of 2 rows block it)")
    md = unmet.markdown(rows)
    assert len(md) == 2 and md[0].startswith("- **sky130_osc_i_typ_x**") and "not built" in md[1]
    assert unmet.limit_text({"abs_max": 0.3}, "%") == "+-0.3 %"
    assert unmet.limit_text({"min": 49.0, "max": 51.0}, "%") == "49..51 %"


# ----------------------------------------------------------------------------- one list only
def test_no_other_list_of_forgiven_misses():
    """The four lists spec/unmet.toml replaced are gone and nothing reads them."""
    for old in ("spec/known_misses.toml", "spec/store_known_misses.toml",
                "tests/cases/mc_known_misses.toml", "tests/cases/top_known_misses.toml"):
        assert not (ROOT / old).exists(), old
    assert not [p for p in list((ROOT / "spec").iterdir()) + list((ROOT / "tests" / "cases").iterdir())
                if "miss" in p.name]
    for folder in ("cotile", "tests"):
        for p in (ROOT / folder).rglob("*.py"):
            if p != Path(__file__).resolve():
                assert "known_misses" not in p.read_text(), p
