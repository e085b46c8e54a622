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

from . import aggregate, conditions, spec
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
    m["area"] = (res["design"]["predictions"]["area_mm2"], "hand estimate")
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
