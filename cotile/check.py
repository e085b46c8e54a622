"""The spec check: every measured figure against the frozen table, the brief's figure beside.

Reads spec/oscillator.toml and build/<kit>/results.json, prints a table, writes
build/<kit>/check.md, and returns the number of rows that miss (0 = all PASS).  A row
with no measurement is a miss: nothing passes by being absent.

The area row: on a laid-out kit (cotile.signoff.LAID_OUT) the drawn block's area, the top
cell's bounding box in the GDS, from the layout flow's record build/<kit>/layout/osc.json
(cotile.signoff.flow.layout; `make sim` draws it from the netlist it simulates, so do `make drc`
and the other sign-off targets).  The record must carry the fingerprint of the netlist that
results.json was simulated with; a missing, garbled or foreign record fails the row.  Only a
kit with no layout gets the hand estimate, and the row says so.
"""
from __future__ import annotations

import json
import math
import sys
import tomllib
from pathlib import Path

from . import aggregate, conditions, signoff, spec
from .sim import measure

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "oscillator.toml"


def load_spec(path: Path = SPEC) -> list[dict]:
    return tomllib.loads(path.read_text())["row"]


def _fmt(x, nd=3):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    if isinstance(x, float):
        return f"{x:.{nd}g}"
    return str(x)


def layout_record(results: Path, block: str = "osc"):
    """The drawn block's record beside a results.json (<folder>/layout/<block>.json, written by
    cotile.signoff.flow.layout), or None when it is missing or not readable JSON."""
    p = results.parent / "layout" / f"{block}.json"
    try:
        rec = json.loads(p.read_text())
    except (OSError, ValueError):
        return None
    return rec if isinstance(rec, dict) else None


def area(res: dict, kit_name: str, record) -> tuple:
    """(mm^2, where) of the area row.  Laid-out kit: the drawn block from its record (None, the
    reason, when the record is missing, garbled, or drawn from another netlist than the one the
    results were simulated with: the hand estimate never stands in for a layout).  A kit with
    no layout: the hand estimate, named as such."""
    est = res["design"]["predictions"]["area_mm2"]
    if kit_name not in signoff.LAID_OUT:
        return est, "hand estimate, no layout"
    if record is None:
        return None, (f"no drawn layout: layout/osc.json beside results.json missing or unreadable "
                      f"(make sim or make drc KIT={kit_name} draws it); hand estimate {est:.4f} not used")
    sha = res.get("netlist_sha256")
    if not sha or record.get("netlist_sha256") != sha:
        return None, (f"layout drawn from another netlist than these results (make sim KIT={kit_name} "
                      f"draws it again); hand estimate {est:.4f} not used")
    try:
        a_um2 = float(record["area_um2"])
        x0, y0, x1, y1 = (float(v) for v in record["bbox"])
    except (KeyError, TypeError, ValueError):
        return None, "layout record without an area and a bounding box"
    # the area must be the bounding box's: a record whose two disagree is not read
    if not (math.isfinite(a_um2) and a_um2 > 0 and math.isclose(a_um2, (x1 - x0) * (y1 - y0), rel_tol=1e-6)):
        return None, f"layout record's area {a_um2} um^2 is not its bounding box's"
    a = a_um2 / 1e6
    lim = spec.value("oscillator", "area", "max", kit_name)
    margin = f"{100 * (1 - a / lim):.1f} % below" if a <= lim else f"{100 * (a / lim - 1):.1f} % over"
    return a, (f"drawn {record.get('top', 'osc')}, {x1 - x0:.1f} x {y1 - y0:.1f} um (top cell's bounding box), "
               f"{margin} the limit; hand estimate {est:.4f} mm2 not used")


def measured(res: dict, kit, layout=None) -> dict:
    """Row id -> (value, where) from a results.json: the worst case over what ran.  layout: the
    drawn block's record (layout_record), read by the area row on a laid-out kit."""
    m = {}
    vd = res["vdd"]
    osc = conditions.section("oscillator")      # the trim point and the typical corner (spec/conditions.toml)
    pvt_err = aggregate.pvt_error(res, kit)
    pvt_ok = pvt_err[0] is not None
    vdds = sorted({r["vdd"] for rows in res["pvt"].values() for r in rows if r["ok"]})
    m["supply"] = ((min(vdds), max(vdds)) if (vdds and pvt_ok) else None,
                   f"every PVT run oscillates at {vd['min']}..{vd['max']} V" if pvt_ok else pvt_err[1])
    m["f_trim"] = aggregate.trim_error(res, vd["nom"])
    m["f_pvt"] = pvt_err
    m["i_total"] = aggregate.trim_current(res, vd["nom"])
    # the typical corner's current at the trim point: one run that oscillated with a positive,
    # finite current (aggregate.run_current); a negative reading passed the max-only row
    typ = [aggregate.run_current(r) for r in res["pvt"].get(osc["typical_corner"], [])
           if r["temp"] == osc["trim_temp"] and r["vdd"] == vd["nom"]]
    got = len(typ) == 1 and typ[0] is not None
    m["i_typ"] = (typ[0] * 1e9 if got else None,
                  "tt, 37 C, nominal VDD" if got else "tt at 37 C, nominal VDD: no run that oscillated with a current")
    m["i_ratio"] = aggregate.current_ratio(res, vd["nom"])
    nom = res["nominal"]
    m["t_edge"] = (nom["t_edge"] * 1e9 if nom.get("t_edge") else None, "tt 37 C nominal VDD")
    m["duty"] = (nom["duty"] * 100 if nom.get("duty") else None, "tt 37 C nominal VDD, code 128")
    en = res.get("enable")
    if en and en.get("ok") and en["n_high"] >= 4:
        m["enable"] = (len(en["runts"]) + len(en["late_edges"]),
                       f"{en['n_high']} high pulses, shortest {en['min_high'] * 1e6:.2f} us")
    else:
        m["enable"] = (None, "enable bench did not run")
    j = res.get("jitter")
    if j and j.get("ok"):
        # judged: the upper end of the rms's confidence interval (measure.rms_interval, chi-square
        # of n - 1 degrees of freedom).  From ~7 periods the estimate alone scatters +-29 % (one
        # sigma) from draw to draw; the upper end says the rms is below the limit at that confidence.
        stop = "" if j.get("run_complete", True) else f" (run stopped at {j['t_end'] * 1e6:.0f} us)"
        try:
            lo, hi = measure.jitter_interval(j)
            m["jitter"] = (hi, f"rms {j['rms_pct']:.3f} % over {j['n_periods']} periods, "
                               f"{100 * measure.JITTER_CONFIDENCE:g} % interval {lo:.3f}..{hi:.3f} %; tt 37 C{stop}")
        except (KeyError, TypeError, ValueError) as e:      # a garbled figure is a miss, not a crash
            m["jitter"] = (None, f"jitter figure unusable: {e}")
    else:
        m["jitter"] = (None, (j or {}).get("error", "not run"))
    m["area"] = area(res, kit.name, layout)
    m["startup"] = aggregate.startup_time(res)
    m["calibrable"] = aggregate.calib_margin(res)
    return m


def judge(limit: dict, value) -> bool:
    """True where the figure meets the limit.  A figure that is missing or not a finite number
    fails (spec.meets): -inf read against a maximum (an empty window, a sign error) is no pass.
    A (lo, hi) pair is a span that must cover [min, max] (the supply row)."""
    if isinstance(value, tuple):
        if len(value) != 2 or not all(spec.finite(v) for v in value):
            return False
        lo, hi = value
        return lo <= limit["min"] + 1e-9 and hi >= limit["max"] - 1e-9
    return spec.meets(value, limit.get("min"), limit.get("max"), limit.get("abs_max"))


def _limit_text(limit: dict, unit: str) -> str:
    if "abs_max" in limit:
        return f"+-{limit['abs_max']:g} {unit}"
    parts = []
    if "min" in limit and "max" in limit:
        return f"{limit['min']:g}..{limit['max']:g} {unit}"
    if "min" in limit:
        parts.append(f">= {limit['min']:g} {unit}")
    if "max" in limit:
        parts.append(f"<= {limit['max']:g} {unit}")
    return " ".join(parts)


def check(kit_name: str, results: Path | None = None) -> tuple[int, str]:
    from .kits import get_kit
    kit = get_kit(kit_name)
    results = results or ROOT / "build" / kit_name / "results.json"
    if not results.is_file():
        raise FileNotFoundError(f"{results} is missing: run `make sim KIT={kit_name}` first")
    res = json.loads(results.read_text())
    meas = measured(res, kit, layout_record(results))
    lines = [f"# Spec check, {kit_name} (schematic, corners {', '.join(res['corners'])})", "",
             "| item | brief | limit | measured | where | result |", "|---|---|---|---|---|---|"]
    misses = 0
    for row in load_spec():
        lim = row[kit_name]
        val, where = meas.get(row["id"], (None, "no bench"))
        ok = judge(lim, val)
        misses += 0 if ok else 1
        vtxt = f"{val[0]:g}..{val[1]:g}" if isinstance(val, tuple) else _fmt(val, 4)
        lines.append(f"| {row['item']} | {row['brief']} | {_limit_text(lim, row['unit'])} | {vtxt} {row['unit']} "
                     f"| {where} | {'PASS' if ok else 'FAIL'} |")
    lines.append("")
    lines.append(f"{len(load_spec()) - misses} passed, {misses} failed")
    text = "\n".join(lines) + "\n"
    (results.parent / "check.md").write_text(text)
    return misses, text


def failed_rows(text: str) -> list[str]:
    """Row ids that FAIL in a check table."""
    items = {r["item"]: r["id"] for r in load_spec()}
    out = []
    for line in text.splitlines():
        if line.startswith("| ") and line.rstrip().endswith("FAIL |"):
            item = line.split("|")[1].strip()
            out.append(items.get(item, item))
    return out


def main(argv=None) -> int:
    argv = argv or sys.argv[1:]
    kit = argv[0] if argv else "sky130"
    from .kits import unknown_kit
    if unknown_kit("cotile.check", kit):
        return 2
    try:
        misses, text = check(kit)
    except (FileNotFoundError, RuntimeError) as e:
        print(f"check: {e}", file=sys.stderr)
        return 2
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
