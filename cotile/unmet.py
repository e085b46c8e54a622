"""The one list of what is not met: spec/unmet.toml.

Nothing else forgives a miss.  A check that misses stays a FAIL everywhere it is printed (`make
check`, `make store`, `make mc`, `make top` still exit non-zero); the tests fail on a miss unless
this list holds its row, and fail on a listed figure that now passes (`reconcile`), so the list
cannot go stale.  `make unmet` prints it; `make release` refuses while it holds a row that is not
marked out of reach with its analysis and three recorded attempts (`blocking`).

Two kinds of row, each an `[[unmet]]` table:

figure     a measured figure that misses its limit.
           id, kind = "figure", kit, block, view, row (a spec row id of the block's spec file, or a
           named check: "mc_offset", "mc_ladder", "mc_calibrability", "mc_cal_error", "k_drift",
           "fault:<fault>:<check>", "bits", "handover"), corner (optional: where it applies;
           absent = the row as a whole), samples (optional, Monte Carlo: the failing sample
           numbers), limit (a spec row's: exactly the spec's table for the kit; a named check's:
           a table or a phrase),
           best = { value, unit, at (optional) } (the figure of the design as it stands, as last
           measured; figures of attempts not adopted go in [[unmet.attempt]]), measured (date),
           command (what measured it), why (reason and next step), source (optional: the
           committed page that shows the figure; a test holds the page to it).
not_built  a part of the brief not yet built or not yet run.
           id, kind = "not_built", kit ("all": one piece of code for every kit), block, view
           (optional), row (optional), corner (optional), what, brief (the brief's words it
           answers), command (what will build or run it), why (optional).

Both may carry [[unmet.attempt]] entries (date, tried, result) and an [unmet.out_of_reach] table
(analysis); a row is out of reach for `make release` only with its analysis and at least
OUT_OF_REACH_ATTEMPTS attempts.

    python -m cotile.unmet            # the table (make unmet), exit 0
    python -m cotile.unmet release    # one line per blocking row, exit 1 if any (make release)
    python -m cotile.unmet check      # validate only
"""
from __future__ import annotations

import argparse
import datetime
import re
import sys
import tomllib
from pathlib import Path

from .kits import KITS

ROOT = Path(__file__).resolve().parents[1]
PATH = ROOT / "spec" / "unmet.toml"
KINDS = ("figure", "not_built")
BLOCKS = ("osc", "store", "top", "ci")     # ci: the suite itself (its CPU budget, README)
VIEWS = ("schematic", "extracted")
CORNERS = ("tt", "ss", "ff", "snfp", "fnsp")
OUT_OF_REACH_ATTEMPTS = 3
# the spec file whose rows a block's figure rows name (the top-level bench holds f_trim)
SPEC_OF = {"osc": ROOT / "spec" / "oscillator.toml", "store": ROOT / "spec" / "store.toml",
           "top": ROOT / "spec" / "oscillator.toml"}

_COMMON = {"id", "kind", "kit", "block", "view", "row", "corner", "command", "why", "attempt", "out_of_reach"}
REQUIRED = {"figure": {"id", "kind", "kit", "block", "view", "row", "limit", "best", "measured", "command", "why"},
            "not_built": {"id", "kind", "kit", "block", "what", "brief", "command"}}
ALLOWED = {"figure": _COMMON | REQUIRED["figure"] | {"samples", "source"},
           "not_built": _COMMON | REQUIRED["not_built"]}
ID_RE = re.compile(r"^[a-z0-9][a-z0-9_]*$")


class UnmetError(ValueError):
    """spec/unmet.toml does not follow its schema."""


# ----------------------------------------------------------------------------- load, validate
def _spec_limits(block: str) -> dict:
    rows = tomllib.loads(SPEC_OF[block].read_text())["row"]
    return {r["id"]: r for r in rows}


def _text(v) -> bool:
    return isinstance(v, str) and v.strip() != ""


def _date(v) -> bool:
    return isinstance(v, datetime.date) and not isinstance(v, datetime.datetime)


def validate(doc: dict) -> list[str]:
    """Every schema error of a parsed unmet list, one line each (empty: valid)."""
    errs = []
    extra = set(doc) - {"unmet"}
    if extra:
        errs.append(f"top level: unknown key(s) {sorted(extra)} (only [[unmet]] tables)")
    rows = doc.get("unmet", [])
    if not isinstance(rows, list):
        return errs + ["top level: 'unmet' must be an array of tables ([[unmet]])"]
    seen = set()
    specs = {}
    for n, r in enumerate(rows):
        rid = r.get("id") if isinstance(r, dict) else None
        at = f"row {n} ({rid})" if rid else f"row {n}"
        if not isinstance(r, dict):
            errs.append(f"{at}: not a table")
            continue
        kind = r.get("kind")
        if kind not in KINDS:
            errs.append(f"{at}: kind {kind!r} is not one of {', '.join(KINDS)}")
            continue
        suite = kind == "figure" and r.get("block") == "ci"     # a figure of the suite: no kit, no view
        missing = REQUIRED[kind] - ({"view"} if suite else set()) - set(r)
        if missing:
            errs.append(f"{at}: {kind} row lacks {', '.join(sorted(missing))}")
        unknown = set(r) - ALLOWED[kind]
        if unknown:
            errs.append(f"{at}: unknown field(s) {', '.join(sorted(unknown))} for a {kind} row")
        if rid is not None:
            if not (isinstance(rid, str) and ID_RE.match(rid)):
                errs.append(f"{at}: id must be lower-case letters, digits and _")
            elif rid in seen:
                errs.append(f"{at}: id used twice")
            seen.add(rid)
        kits = ("all",) if suite else KITS if kind == "figure" else KITS + ("all",)
        if "kit" in r and r["kit"] not in kits:
            errs.append(f"{at}: kit {r['kit']!r} is not one of {', '.join(kits)}")
        if "block" in r and r["block"] not in BLOCKS:
            errs.append(f"{at}: block {r['block']!r} is not one of {', '.join(BLOCKS)}")
        if "view" in r and r["view"] not in VIEWS:
            errs.append(f"{at}: view {r['view']!r} is not one of {', '.join(VIEWS)}")
        if "corner" in r and r["corner"] not in CORNERS:
            errs.append(f"{at}: corner {r['corner']!r} is not one of {', '.join(CORNERS)}")
        if "row" in r and not _text(r["row"]):
            errs.append(f"{at}: row must be a spec row id or a check name")
        for f in ("command", "why", "what", "brief", "source"):
            if f in r and not _text(r[f]):
                errs.append(f"{at}: {f} must be non-empty text")
        if kind == "figure":
            errs += _validate_figure(r, at, specs)
        att = r.get("attempt", [])
        if not isinstance(att, list):
            errs.append(f"{at}: attempt must be [[unmet.attempt]] tables")
            att = []
        for k, a in enumerate(att):
            if not isinstance(a, dict) or set(a) != {"date", "tried", "result"}:
                errs.append(f"{at}: attempt {k} must hold exactly date, tried, result")
                continue
            if not _date(a["date"]):
                errs.append(f"{at}: attempt {k}: date must be a TOML date (2026-12-16)")
            if not (_text(a["tried"]) and _text(a["result"])):
                errs.append(f"{at}: attempt {k}: tried and result must be non-empty text")
        if "out_of_reach" in r:
            oor = r["out_of_reach"]
            if not isinstance(oor, dict) or set(oor) != {"analysis"} or not _text(oor.get("analysis")):
                errs.append(f"{at}: out_of_reach must hold exactly a non-empty analysis")
    return errs


def _validate_figure(r: dict, at: str, specs: dict) -> list[str]:
    errs = []
    if "samples" in r and not (isinstance(r["samples"], list) and r["samples"]
                               and all(isinstance(s, int) and not isinstance(s, bool) and s >= 0 for s in r["samples"])):
        errs.append(f"{at}: samples must be a list of sample numbers (>= 0)")
    if "measured" in r and not _date(r["measured"]):
        errs.append(f"{at}: measured must be a TOML date (2026-12-16)")
    best = r.get("best")
    if best is not None:
        if not (isinstance(best, dict) and {"value", "unit"} <= set(best) <= {"value", "unit", "at"}):
            errs.append(f"{at}: best must be {{ value, unit, at (optional) }}")
        elif not (isinstance(best["value"], (int, float, str)) and not isinstance(best["value"], bool)
                  and isinstance(best["unit"], str) and (not isinstance(best["value"], str) or _text(best["value"]))):
            errs.append(f"{at}: best.value must be a number or text and best.unit text")
    lim = r.get("limit")
    if lim is not None:
        block, kit, row = r.get("block"), r.get("kit"), r.get("row")
        spec = None
        if block in SPEC_OF and kit in KITS and isinstance(row, str):
            if block not in specs:
                specs[block] = _spec_limits(block)
            spec = specs[block].get(row)
        if spec is not None:
            if lim != spec[kit]:
                errs.append(f"{at}: limit {lim} differs from spec row {row} for {kit}: {spec[kit]} (a limit never moves)")
        elif not (_text(lim) or (isinstance(lim, dict) and lim)):
            errs.append(f"{at}: limit of a named check must be a table or a phrase")
    if "source" in r and _text(r["source"]) and not (ROOT / r["source"]).is_file():
        errs.append(f"{at}: source {r['source']} is not a file of the repository")
    return errs


def parse(text: str) -> list[dict]:
    """Rows of an unmet list's text; UnmetError (every problem listed) if it breaks the schema."""
    try:
        doc = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise UnmetError(f"not TOML: {e}") from None
    errs = validate(doc)
    if errs:
        raise UnmetError("\n".join(errs))
    return doc.get("unmet", [])


def load(path: Path = PATH) -> list[dict]:
    return parse(Path(path).read_text())


# ----------------------------------------------------------------------------- look-up
def find(kit: str, block: str, view: str | None = None, row: str | None = None, corner: str | None = None,
         kinds=KINDS, rows: list[dict] | None = None) -> list[dict]:
    """Rows that cover (kit, block[, view][, row][, corner]).  A field the row leaves out covers
    every value (a not_built row without a view: every view; a row without a corner: every
    corner); kit "all" covers every kit.  An argument left None matches any row."""
    rows = load() if rows is None else rows
    out = []
    for r in rows:
        if r["kind"] not in kinds or r["block"] != block or r["kit"] not in (kit, "all"):
            continue
        if view is not None and r.get("view", view) != view:
            continue
        if row is not None and r.get("row", row) != row:
            continue
        if corner is not None and r.get("corner", corner) != corner:
            continue
        out.append(r)
    return out


def _covers(r: dict, row: str, at) -> bool:
    """A figure row covers a verdict (row, at): at None = the row as a whole (worst over what ran),
    an int = one Monte Carlo sample, a str = one corner."""
    if r.get("row") != row:
        return False
    if at is None:
        return True
    if isinstance(at, int) and not isinstance(at, bool):
        return "samples" not in r or at in r["samples"]
    return r.get("corner", at) == at


def reconcile(kit: str, block: str, view: str, verdicts: dict, rows: list[dict] | None = None) -> list[str]:
    """Hold a check's verdicts against the list.  verdicts: {(row, at): passed} for everything the
    check measured (at: None, a corner or a sample).  Returns one line per problem: a miss no
    figure row covers, and a figure row of (kit, block, view) whose covered verdicts all pass
    (listed but met: the list would go stale).  Rows whose scope the check did not measure
    (another corner, other samples) are left alone.  Empty: the list and the check agree."""
    figs = find(kit, block, view, kinds=("figure",), rows=rows)
    out = []
    for (row, at), ok in verdicts.items():
        if not ok and not any(_covers(r, row, at) for r in figs):
            where = "" if at is None else (f" sample {at}" if isinstance(at, int) else f" at {at}")
            out.append(f"{kit} {block} {view}: {row}{where} misses and spec/unmet.toml has no row for it")
    for r in figs:
        seen = [ok for (row, at), ok in verdicts.items() if _covers(r, row, at)]
        if seen and all(seen):
            out.append(f"{r['id']}: listed in spec/unmet.toml but {kit} {block} {view} {r['row']} passes now "
                       f"({len(seen)} verdict(s)): remove the row")
    return out


# ----------------------------------------------------------------------------- release rule
def out_of_reach(r: dict) -> bool:
    """Out of reach for a release: an analysis and at least OUT_OF_REACH_ATTEMPTS attempts."""
    oor = r.get("out_of_reach")
    return bool(oor and _text(oor.get("analysis"))) and len(r.get("attempt", [])) >= OUT_OF_REACH_ATTEMPTS


def blocking(rows: list[dict]) -> list[str]:
    """One line per row that blocks `make release` (every row not out of reach)."""
    out = []
    for r in rows:
        if out_of_reach(r):
            continue
        n = len(r.get("attempt", []))
        why = (f"marked out of reach with {n} attempt(s): needs {OUT_OF_REACH_ATTEMPTS}" if r.get("out_of_reach")
               else "figure not met" if r["kind"] == "figure" else "not built")
        out.append(f"{r['id']}: {_scope(r)}: {_subject(r)}: {why}")
    return out


# ----------------------------------------------------------------------------- printing
def _scope(r: dict) -> str:
    return " ".join(x for x in (r["kit"], r["block"], r.get("view"), r.get("corner")) if x)


def limit_text(lim, unit: str = "") -> str:
    """A limit as the spec check prints it: +-0.3 %, <= 150 nA, 49..51 %; other keys as key = value."""
    if isinstance(lim, str):
        return lim
    u = f" {unit}" if unit else ""
    if set(lim) == {"min", "max"}:
        return f"{lim['min']:g}..{lim['max']:g}{u}"
    sym = {"min": ">= ", "max": "<= ", "abs_max": "+-", "value": "= "}
    return ", ".join(f"{sym[k]}{v:g}{u}" if k in sym and isinstance(v, (int, float)) else f"{k} = {v}"
                     for k, v in lim.items())


def best_text(r: dict) -> str:
    b = r["best"]
    v = f"{b['value']:g}" if isinstance(b["value"], (int, float)) else b["value"]
    return f"{v}{' ' + b['unit'] if b['unit'] else ''}{' (' + b['at'] + ')' if b.get('at') else ''}"


def _subject(r: dict) -> str:
    if r["kind"] == "figure":
        return r["row"] + (f" samples {', '.join(map(str, r['samples']))}" if r.get("samples") else "")
    return r["what"]


def _cell(s: str) -> str:
    return str(s).replace("|", "/").replace("\n", " ")


def table(rows: list[dict]) -> str:
    figs = [r for r in rows if r["kind"] == "figure"]
    todo = [r for r in rows if r["kind"] == "not_built"]
    L = [f"spec/unmet.toml: {len(rows)} rows ({len(figs)} figures not met, {len(todo)} parts not built)", ""]
    if figs:
        L += ["| id | kit | block | view | corner | row | limit | best figure | measured | attempts | command |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in figs:
            L.append("| " + " | ".join(_cell(x) for x in (
                r["id"], r["kit"], r["block"], r.get("view", "-"), r.get("corner", "-"), _subject(r),
                limit_text(r["limit"], r["best"]["unit"]), best_text(r), r["measured"].isoformat(),
                len(r.get("attempt", [])), r["command"])) + " |")
        L.append("")
    if todo:
        L += ["| id | kit | block | view | not built | command |", "|---|---|---|---|---|---|"]
        for r in todo:
            L.append("| " + " | ".join(_cell(x) for x in (
                r["id"], r["kit"], r["block"], r.get("view", "-"), r["what"], r["command"])) + " |")
        L.append("")
    b = blocking(rows)
    L.append(f"release: {'allowed' if not b else f'refused ({len(b)} of {len(rows)} rows block it)'}")
    return "\n".join(L)


def _flat(text: str) -> str:
    return " ".join(text.split())


def markdown(rows: list[dict]) -> list[str]:
    """Bullets for a datasheet, one line each: the row, its figure or what is missing, and why."""
    L = []
    for r in rows:
        if r["kind"] == "figure":
            L.append(f"- **{r['id']}** ({_scope(r)}, {_subject(r)}): {best_text(r)} against "
                     f"{limit_text(r['limit'], r['best']['unit'])} ({r['measured'].isoformat()}, `{r['command']}`).  "
                     f"{_flat(r['why'])}")
        else:
            L.append(f"- **{r['id']}** ({_scope(r)}, not built): {_flat(r['what'])} (`{r['command']}`)"
                     + (f".  {_flat(r['why'])}" if r.get("why") else ""))
    return L


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m cotile.unmet", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("action", nargs="?", default="table", choices=("table", "release", "check"))
    p.add_argument("--file", type=Path, default=PATH)
    a = p.parse_args(argv)
    try:
        rows = load(a.file)
    except (UnmetError, OSError) as e:
        print(f"{a.file}: {e}", file=sys.stderr)
        return 2
    if a.action == "table":
        print(table(rows))
        return 0
    if a.action == "check":
        print(f"{a.file}: {len(rows)} rows, valid")
        return 0
    lines = blocking(rows)
    for ln in lines:
        print(ln)
    if lines:
        print(f"release refused: {len(lines)} row(s) of {a.file.name} block it", file=sys.stderr)
        return 1
    print(f"release allowed: {len(rows)} row(s), every one out of reach with its analysis and "
          f"{OUT_OF_REACH_ATTEMPTS} attempts" if rows else "release allowed: the unmet list is empty")
    return 0


if __name__ == "__main__":
    sys.exit(main())
