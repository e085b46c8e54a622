"""The spec check: every measured figure against the frozen table, the brief's figure beside.

Reads spec/oscillator.toml and build/<kit>/results.json, prints a table, writes
build/<kit>/check.md, and returns the number of rows that miss (0 = all PASS).  A row
with no measurement is a miss: nothing passes by being absent.
"""
from __future__ import annotations

import json
import math
import sys
import tomllib
from pathlib import Path

from . import conditions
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


def measured(res: dict, kit) -> dict:
    """Row id -> (value, where) from a results.json: the worst case over what ran."""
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
    m["area"] = (res["design"]["predictions"]["area_mm2"], "hand estimate")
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
    meas = measured(res, kit)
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
