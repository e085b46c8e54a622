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

from . import conditions, signoff, spec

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
    pvt_ok = res["derived"].get("pvt_complete")
    vdds = sorted({r["vdd"] for rows in res["pvt"].values() for r in rows if r["ok"]})
    m["supply"] = ((min(vdds), max(vdds)) if (vdds and pvt_ok) else None,
                   f"every PVT run oscillates at {vd['min']}..{vd['max']} V" if pvt_ok else "PVT runs failed")
    trim = []
    for c, rows in res["pvt"].items():
        for r in rows:
            if r["temp"] == osc["trim_temp"] and r["vdd"] == vd["nom"] and r["err_pct"] is not None:
                trim.append((abs(r["err_pct"]), r["err_pct"], c))
    if len(trim) == len(res["corners"]):
        w = max(trim)
        m["f_trim"] = (w[1], f"worst corner {w[2]}")
    else:
        m["f_trim"] = (None, "a corner did not trim")
    rows = [(abs(r["err_pct"]), r) for rs in res["pvt"].values() for r in rs if r["err_pct"] is not None]
    if rows and pvt_ok:
        w = max(rows, key=lambda p: p[0])[1]
        m["f_pvt"] = (w["err_pct"], f"{w['corner']} {w['temp']:g} C {w['vdd']:g} V")
    else:
        m["f_pvt"] = (None, "PVT runs incomplete")
    d = res["derived"]
    m["i_total"] = (d.get("i_total_max_nA"), "worst corner, 37 C, nominal VDD")
    typ = [r["i_total"] for r in res["pvt"].get(osc["typical_corner"], [])
           if r["temp"] == osc["trim_temp"] and r["vdd"] == vd["nom"] and r["i_total"]]
    m["i_typ"] = (typ[0] * 1e9 if typ else None, "tt, 37 C, nominal VDD" if typ else "tt did not run at 37 C, nominal VDD")
    ir = d.get("i_ratio") or {}
    m["i_ratio"] = (d.get("i_ratio_max"), ", ".join(f"{c} {v:.2f}" for c, v in ir.items()))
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
        stop = "" if j.get("run_complete", True) else f" (run stopped at {j['t_end'] * 1e6:.0f} us)"
        m["jitter"] = (j["rms_pct"], f"{j['n_periods']} periods, tt 37 C{stop}")
    else:
        m["jitter"] = (None, (j or {}).get("error", "not run"))
    m["area"] = area(res, kit.name, layout)
    su = res["startup"]
    if all(v.get("ok") for v in su.values()):
        w = max(su.items(), key=lambda kv: kv[1]["t_settled"])
        m["startup"] = (w[1]["t_settled"] * 1e6, f"worst: {w[0]}")
    else:
        m["startup"] = (None, "no oscillation in: " + ", ".join(k for k, v in su.items() if not v.get("ok")))
    m["calibrable"] = (d.get("calib_margin_min"), "smaller side over corners")
    return m


def judge(limit: dict, value) -> bool:
    if value is None:
        return False
    if isinstance(value, tuple):
        lo, hi = value
        return lo <= limit["min"] + 1e-9 and hi >= limit["max"] - 1e-9
    if isinstance(value, float) and math.isnan(value):
        return False
    ok = True
    if "abs_max" in limit:
        ok &= abs(value) <= limit["abs_max"]
    if "max" in limit:
        ok &= value <= limit["max"]
    if "min" in limit:
        ok &= value >= limit["min"]
    return bool(ok)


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
