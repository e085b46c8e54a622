"""Post-layout benches of the whole oscillator on the extracted view (PEX netlist, parasitic C):
the two-point calibration rerun (codes 64 and 192, 37 C, nominal VDD) at tt and the two
extreme corners, then the trimmed code, against the frozen table (f_trim, i_total,
calibrability); the signed-off schematic view (osc.sp) runs the same codes in the same bench
for the schematic-against-extracted table (f, T', t_delay, current; thesis table 3.2).
Long: 15 transients, about 10 minutes each on one core (make postlayout).

The benches are the project's own (cotile/sim/benches.osc_case, benches/osc_tran.cir.j2),
run with the extracted netlist in place of osc.sp; nothing here changes them.  The device
corners of each view: spec/conditions.toml [postlayout] views; temperature and codes: the
oscillator's trim point and calibration codes ([oscillator])."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .. import conditions, spec
from ..analysis import period
from ..sim import benches, measure

F_TARGET = 32768.0
T_DELAY_ALLOW = 6e-6     # t_delay allowance for the run length (the first floor plan measured 8.5-8.9 us)


def _tstop(code: int) -> float:
    """Long enough for 4 measured periods after the start-up (out rises from the second
    crossing on, one period dropped): 7.5 periods of T = 2 (T'(code) + T_DELAY_ALLOW)."""
    return benches.T_EN + 7.5 * 2 * (benches.half_period_estimate(code, 1.0) + T_DELAY_ALLOW)


def verdict(n_star: float, err_pct: float, i_a: float, kit_name: str) -> list[str]:
    """The trimmed extracted oscillator at one corner against its limits: the interpolated code
    (spec/mc.toml trim_code), the frequency error (%) and the supply current (A) (spec/oscillator.toml
    f_trim and i_total).  The misses, in words; empty = PASS."""
    f_lim = spec.value("oscillator", "f_trim", "abs_max", kit_name)
    i_lim = spec.value("oscillator", "i_total", "max", kit_name)
    out = []
    if not period.code_in_range(n_star):
        out.append("code out of range")
    if not spec.meets(err_pct, abs_max=f_lim):
        out.append(f"f error > {f_lim} %")
    # a supply current that is not a positive finite number was not measured (-inf <= limit,
    # or a current read with the wrong sign, passed the old `i_a <= limit`)
    if not (spec.meets(i_a, hi=i_lim * 1e-9) and i_a > 0):
        out.append(f"I > {i_lim} nA or not measured")
    return out


def _period_current(run, vdd, settle: int = 1) -> tuple[float, float, int]:
    """Period, mean supply current and number of half periods, from the discharge edges (as
    the schematic benches: measure.oscillation, whole half periods after the first).  The
    output's edges are not used: a double toggle of the output during start-up (seen on the
    schematic view at ss, code 64) would bias their mean."""
    m = measure.oscillation(run.table(), vdd, settle=settle)
    if not m.get("ok"):
        return float("nan"), float("nan"), 0
    return m["period"], m["currents"].get("vdd", float("nan")), m["n_crossings"] - 1 - settle


def _split(run, vdd, settle: int = 1) -> dict:
    """T' and t_delay (thesis 3.2.1: start of charge to the mean V_REF, then to the next
    discharge) from the same waveform."""
    m = measure.oscillation(run.table(), vdd, settle=settle)
    return {k: m.get(k, float("nan")) for k in ("t_ramp", "t_delay")}


def view_corners() -> dict:
    """view -> device corners (spec/conditions.toml [postlayout] views): the one extraction
    (parasitic C, nominal) with typical and the two extremes, the schematic at the same ones."""
    return {v["view"]: list(v["corners"]) for v in conditions.section("postlayout")["views"]}


def calibration_cases(views: dict, view: str, corners) -> list:
    """The two calibration codes at the trim point, each its own transient, on one view."""
    osc = conditions.section("oscillator")
    t_trim, codes = osc["trim_temp"], osc["cal_codes"]
    ctx = views[view]
    return [benches.osc_case(ctx, f"{view}_{c}_code{n}", c, t_trim, ctx.kit.vdd_nom, n, _tstop(n), sub="postlayout")
            for c in corners for n in codes]


def run(kit, build: Path, pex_netlist: Path, root: Path, corners=None, say=print) -> bool:
    """corners: the device corners of both views (default: spec/conditions.toml [postlayout])."""
    vc = view_corners()
    if corners is not None:
        vc = {v: list(corners) for v in vc}
    osc = conditions.section("oscillator")
    t_trim, codes = osc["trim_temp"], tuple(osc["cal_codes"])
    vdd = kit.vdd_nom
    settle = kit.tran_settle_start       # half periods dropped after the enable (the bias settling)
    split_nl = (build / "netlist" / "osc_split.sp").resolve()
    views = {"extracted": benches.Ctx(kit, build.resolve(), pex_netlist.resolve(), split_nl, kit.tc_modes[0]),
             # the signed-off view (every unit as drawn, what LVS compares): the fair reference
             "schematic": benches.Ctx(kit, build.resolve(), (build / "netlist" / "osc.sp").resolve(), split_nl,
                                      kit.tc_modes[0])}
    # the extracted view first (the verdict), then the schematic view (the comparison)
    cases = calibration_cases(views, "extracted", vc["extracted"])
    runs = benches.run(cases, kit, "post-layout calibration (extracted view)")
    meas = {}

    def measure_runs(runs):
        for name, r in runs.items():
            t, i, n = _period_current(r, vdd, settle) if r.ok else (float("nan"), float("nan"), 0)
            meas[name] = dict(t=t, i=i, n=n, **(_split(r, vdd, settle) if n >= 8 else {"t_ramp": float("nan"), "t_delay": float("nan")}))
    measure_runs(runs)
    table, ok = [], True
    trims, n_sch = [], {}
    for c in vc["extracted"]:
        for v in ("extracted",):
            lo, hi = meas[f"{v}_{c}_code{codes[0]}"], meas[f"{v}_{c}_code{codes[1]}"]
            good = lo["n"] >= 8 and hi["n"] >= 8 and hi["t"] > lo["t"]
            n_star = codes[0] + (1.0 / F_TARGET - lo["t"]) / (hi["t"] - lo["t"]) * (codes[1] - codes[0]) if good else None
            if v == "schematic":
                n_sch[c] = n_star
                continue
            if not good:
                table.append((c, lo["t"], hi["t"], None, None, None, None, "FAIL (no oscillation / no slope)"))
                ok = False
                continue
            trims.append((c, lo["t"], hi["t"], n_star, int(round(min(max(n_star, 0), 255)))))
    ctx = views["extracted"]
    cases = [benches.osc_case(ctx, f"pex_{c}_trim", c, t_trim, vdd, code, _tstop(code), sub="postlayout")
             for c, _, _, _, code in trims]
    runs2 = benches.run(cases, kit, "post-layout trimmed code (extracted view)") if cases else {}
    f_lim = spec.value("oscillator", "f_trim", "abs_max", kit.name)
    i_lim = spec.value("oscillator", "i_total", "max", kit.name)
    trimmed = {}
    for c, t_lo, t_hi, n_star, code in trims:
        r = runs2[f"pex_{c}_trim"]
        t, i, n = _period_current(r, vdd, settle) if r.ok else (float("nan"), float("nan"), 0)
        f = 1.0 / t if n >= 8 else float("nan")
        trimmed[c] = dict(code=code, f=f, i=i, **(_split(r, vdd, settle) if n >= 8 else {}))
        err = 100 * (f / F_TARGET - 1)
        misses = verdict(n_star, err, i, kit.name)
        ok &= not misses
        table.append((c, t_lo, t_hi, n_star, code, f, i, "PASS" if not misses else "FAIL: " + ", ".join(misses)))
    lines = [f"post-layout (extracted view, C only), {t_trim:g} C, VDD {vdd} V, two-point calibration at codes {codes}:",
             "| corner | T(64) us | T(192) us | N interpolated | code | f (kHz) | error (%) | I_DD (nA) | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for c, t_lo, t_hi, n_star, code, f, i, v in table:
        if n_star is None:
            lines.append(f"| {c} | {t_lo * 1e6:.3f} | {t_hi * 1e6:.3f} | - | - | - | - | - | {v} |")
        else:
            lines.append(f"| {c} | {t_lo * 1e6:.3f} | {t_hi * 1e6:.3f} | {n_star:.1f} | {code} | {f / 1e3:.3f} | "
                         f"{100 * (f / F_TARGET - 1):+.2f} | {i * 1e9:.1f} | {v} |")
    lines.append(f"limits (spec/oscillator.toml): f_trim |error| <= {f_lim} %, i_total <= {i_lim} nA; "
                 f"the code must land in 0..255")
    out = build / "signoff" / "postlayout.md"
    out.write_text("\n".join(lines) + "\n")
    say("\n".join(lines))
    cases = calibration_cases(views, "schematic", vc["schematic"])
    measure_runs(benches.run(cases, kit, "post-layout comparison (schematic view, same bench)"))
    for c in vc["schematic"]:
        lo, hi = meas[f"schematic_{c}_code{codes[0]}"], meas[f"schematic_{c}_code{codes[1]}"]
        if lo["n"] >= 8 and hi["n"] >= 8 and hi["t"] > lo["t"]:
            n_sch[c] = codes[0] + (1.0 / F_TARGET - lo["t"]) / (hi["t"] - lo["t"]) * (codes[1] - codes[0])
    # schematic against extracted (thesis table 3.2): the same codes, the same bench
    lines += ["", f"schematic (osc.sp, every unit as drawn) against extracted, {t_trim:g} C, VDD {vdd} V, same bench:",
              "| corner | code | view | f (kHz) | T' (us) | t_delay (us) | I_DD (nA) |", "|---|---|---|---|---|---|---|"]
    both = [c for c in vc["extracted"] if c in vc["schematic"]]
    for c in both:
        for n in codes:
            for v in ("schematic", "extracted"):
                m = meas[f"{v}_{c}_code{n}"]
                lines.append(f"| {c} | {n} | {v} | {1e-3 / m['t']:.3f} | {m['t_ramp'] * 1e6:.2f} | "
                             f"{m['t_delay'] * 1e6:.2f} | {m['i'] * 1e9:.1f} |")
        if c in trimmed:
            m = trimmed[c]
            lines.append(f"| {c} | {m['code']} (trim) | extracted | {m['f'] * 1e-3:.3f} | {m.get('t_ramp', float('nan')) * 1e6:.2f} | "
                         f"{m.get('t_delay', float('nan')) * 1e6:.2f} | {m['i'] * 1e9:.1f} |")
    lines.append("calibrated code from the same two codes: " + ", ".join(
        f"{c} schematic {n_sch[c]:.1f}" if n_sch.get(c) is not None else f"{c} schematic -" for c in both))
    say("\n".join(lines[lines.index("") :]))
    out.write_text("\n".join(lines) + "\n")
    write_datasheet(kit, build, root)
    return ok


LAYOUT_LINE = re.compile(r"^Layout: (\d+\.\d) x (\d+\.\d) um = (\d\.\d{4}) mm\^2", re.M)


def stated_layout(page_text: str):
    """(width, height, mm^2) the page's "Layout:" line states (write_datasheet), or None."""
    m = LAYOUT_LINE.search(page_text)
    return tuple(float(g) for g in m.groups()) if m else None


def states_drawn_layout(stated, record: dict) -> bool:
    """A stated (width, height[, mm^2]) is the drawn block's (a layout record of signoff.flow:
    its bounding box and area), to the digits it is written with."""
    if not stated:
        return False
    x0, y0, x1, y1 = record["bbox"]
    drawn = (f"{x1 - x0:.1f}", f"{y1 - y0:.1f}", f"{record['area_um2'] / 1e6:.4f}")
    return tuple(f"{v:.1f}" for v in stated[:2]) + tuple(f"{v:.4f}" for v in stated[2:]) == drawn[:len(stated)]


def write_datasheet(kit, build: Path, root: Path) -> Path:
    """datasheets/<kit>/postlayout.md from this build's post-layout results (postlayout.md),
    the layout's size and the comparator chain's extracted C (pex/osc/chain_caps.md).  The date
    is the one the run wrote its results (signoff/postlayout.md), so a page re-made from the same
    run keeps it; the netlist fingerprint ties the figures to the netlist that was drawn."""
    import json
    import time
    lay = json.loads((build / "layout" / "osc.json").read_text())
    x0, y0, x1, y1 = lay["bbox"]
    results = build / "signoff" / "postlayout.md"
    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(results.stat().st_mtime))
    parts = [f"# Post-layout results, {kit.name}", "",
             "Generated by `make postlayout KIT=" + kit.name + "` (cotile/signoff/postlayout_osc.py): the whole "
             "oscillator drawn by cotile/blocks/osc_layout.py (comparator cell: cmp_layout.py), Magic "
             "extraction with parasitic C (no wire R), the project's oscillator bench on the extracted "
             "netlist in place of osc.sp.  Layout and sign-off: docs/layout.md.", "",
             f"Layout: {x1 - x0:.1f} x {y1 - y0:.1f} um = {lay['area_um2'] / 1e6:.4f} mm^2 (limit 0.06 mm^2), "
             f"the top cell's bounding box; drawn from build/{kit.name}/netlist/osc.sp "
             f"(sha256 {str(lay.get('netlist_sha256', 'not recorded'))[:12]}).  Run finished {when}; "
             "tests/test_layout.py holds this size to the layout drawn from today's netlist.", "",
             "## Comparator chain, extracted C per net", "",
             (build / "signoff" / "pex" / "osc" / "chain_caps.md").read_text().strip(), "",
             "## Two-point calibration on the extracted view, and the schematic beside it", "",
             (build / "signoff" / "postlayout.md").read_text().strip(), ""]
    out = root / "datasheets" / kit.name / "postlayout.md"
    out.write_text("\n".join(parts) + "\n")
    return out
