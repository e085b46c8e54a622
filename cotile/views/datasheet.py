"""Datasheet per kit: markdown + PNG plots in datasheets/<kit>/, from build/<kit>/results.json."""
from __future__ import annotations

import math

import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .. import check, unmet  # noqa: E402
from ..kits import get_kit  # noqa: E402
from ..sim import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BRIEF = {"jitter": "thesis measured 0.064 % (design 1, post-layout sim), 0.39 % rms measured",
         "allan": "thesis: 49 ppm at 1 s"}


def _load_wave(path: str) -> dict:
    p = Path(path)
    with p.open() as fh:
        header = fh.readline().split()
    d = np.loadtxt(p, skiprows=1, ndmin=2)
    return {h: d[:, k] for k, h in enumerate(header)}


def _plot_waves(res, out: Path, vdd: float):
    w = _load_wave(res["nominal_wave"])
    t = w["time"] * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    ax[0].plot(t, w["v(xosc.vcap)"], label="V_CAP")
    ax[0].plot(t, w["v(xosc.vref)"], label="V_REF")
    ax[0].set_ylabel("V"); ax[0].legend(loc="upper right")
    ax[1].plot(t, w["v(xosc.cmp)"], label="OTA out")
    ax[1].plot(t, w["v(xosc.dis)"], label="dis")
    ax[1].set_ylabel("V"); ax[1].legend(loc="upper right")
    ax[2].plot(t, w["v(out)"], label="out (50 fF)")
    ax[2].plot(t, w["v(en)"], "--", label="en")
    ax[2].set_ylabel("V"); ax[2].set_xlabel("time (us)"); ax[2].legend(loc="upper right")
    fig.suptitle(f"{res['kit']}: nominal transient, tt 37 C, {vdd} V, code 128")
    fig.tight_layout(); fig.savefig(out, dpi=90); plt.close(fig)


def _plot_f(res, out: Path, kit):
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
    for c, rows in res["pvt"].items():
        rows_t = sorted([r for r in rows if r["vdd"] == kit.vdd_nom and r["f"]]
                        + [r for r in res["itemp"].get(c, []) if r["f"]], key=lambda r: r["temp"])
        ax[0].plot([r["temp"] for r in rows_t], [r["err_pct"] for r in rows_t], "o-", label=c)
        rows_v = sorted([r for r in rows if r["temp"] == 37.0 and r["f"]], key=lambda r: r["vdd"])
        ax[1].plot([r["vdd"] for r in rows_v], [r["err_pct"] for r in rows_v], "o-", label=c)
    for a in ax:
        a.axhline(1, color="r", lw=0.8); a.axhline(-1, color="r", lw=0.8); a.grid(alpha=0.3); a.legend()
    ax[0].axvspan(20, 42, color="g", alpha=0.08)
    ax[0].set_xlabel("T (C), nominal VDD"); ax[0].set_ylabel("f error after trim (%)")
    ax[1].set_xlabel("VDD (V), 37 C")
    fig.suptitle(f"{res['kit']}: trimmed frequency against temperature and supply")
    fig.tight_layout(); fig.savefig(out, dpi=90); plt.close(fig)


def _plot_current(res, out: Path, kit):
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
    for c, rows in res["itemp"].items():
        rr = sorted([r for r in rows if r["i_total"]] + [r for r in res["pvt"].get(c, [])
                                                        if r["vdd"] == kit.vdd_nom and r["i_total"]],
                    key=lambda r: r["temp"])
        ax[0].plot([r["temp"] for r in rr], [r["i_total"] * 1e9 for r in rr], "o-", label=c)
    ax[0].set_xlabel("T (C)"); ax[0].set_ylabel("I_DD (nA)"); ax[0].grid(alpha=0.3); ax[0].legend()
    cur = res["nominal"].get("currents", {})
    names = [k.replace("vdd_", "") for k in cur]
    ax[1].bar(names, [v * 1e9 for v in cur.values()], label="simulated")
    hand = res["design"]["predictions"]["current_nA"]
    hmap = {"ptat": hand["ptat_core"], "iref": hand["iref"], "icap": hand["icap"], "ota": hand["ota"],
            "logic": hand["logic"], "out": 0.0}
    ax[1].plot(names, [hmap.get(n, 0) for n in names], "kx", label="hand")
    ax[1].set_ylabel("nA"); ax[1].legend(); ax[1].set_title("breakdown, tt 37 C, code 128", fontsize=9)
    fig.tight_layout(); fig.savefig(out, dpi=90); plt.close(fig)


def _plot_unit(res, out: Path):
    u = res["unit"]
    sw = np.array(u["sweep"])
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    ax.plot(sw[:, 0], sw[:, 1], label=f"unit TC from simulated flavours ({u['tc_mode']})")
    ax.axhline(u["tc_target_ppm"], color="g", ls="--", label=f"target {u['tc_target_ppm']:.0f} ppm/C")
    ax.axvline(u["neg_fraction"], color="k", ls=":", label=f"chosen share {u['neg_fraction']:.3f}")
    for mode, v in u["unit_check"].items():
        ax.plot([u["neg_fraction"]], [v["tc_ppm"]], "o", label=f"unit as drawn, {mode}: {v['tc_ppm']:.0f}")
    ax.set_xlabel("negative-TC share of the 80 kOhm unit"); ax.set_ylabel("TC 20-42 C (ppm/C)")
    ax.grid(alpha=0.3); ax.legend(fontsize=7)
    fig.tight_layout(); fig.savefig(out, dpi=90); plt.close(fig)


def _made(entry: dict) -> str:
    """' (run: `command`, date)' of a results.json entry that records its run."""
    r = entry.get("run")
    return f" (run: `{r['command']}`, {r['form']}, {r['date']})" if r else ""


def _elsewhere(kit_name: str, out: Path) -> str:
    """Where the figures that are not this page's live: the layout (or that there is none) and
    the other generated pages of this kit's folder, each with its own command and date."""
    from ..signoff import LAID_OUT
    pages = {"postlayout.md": "post-layout benches", "mc.md": "Monte Carlo", "store.md": "trim store",
             "top.md": "top-level bench"}
    have = ", ".join(f"{what} {name}" for name, what in pages.items() if (out / name).is_file())
    lay = ("Layout (the area row's drawn block; DRC, LVS, extraction): docs/layout.md." if kit_name in LAID_OUT
           else "Not laid out yet (spec/unmet.toml): the area row holds the hand estimate.")
    return f"{lay} Other pages of this folder, each from its own run: {have}." if have else lay


def write(kit_name: str) -> Path:
    kit = get_kit(kit_name)
    res = json.loads((ROOT / "build" / kit_name / "results.json").read_text())
    out = ROOT / "datasheets" / kit_name
    out.mkdir(parents=True, exist_ok=True)
    _plot_waves(res, out / "waveforms.png", kit.vdd_nom)
    _plot_f(res, out / "f_vs_T_VDD.png", kit)
    _plot_current(res, out / "current.png", kit)
    _plot_unit(res, out / "resistor_unit_tc.png")
    misses, table = check.check(kit_name)
    p = res["design"]["predictions"]
    nom = res["nominal"]
    d = res["derived"]
    L = [f"# Cotile oscillator, {kit_name}: datasheet (schematic level)", "",
         f"32.768 kHz resistor-referenced relaxation oscillator, T = 2 (k R C + t_delay), k = {p['k']:.0f}, "
         f"R = 31 x 80 kOhm + N x 20 kOhm, C = {p['c_ramp_pF']:.3f} pF, supply {kit.vdd_min}-{kit.vdd_max} V.",
         f"Generated by `make datasheet KIT={kit_name}` from build/{kit_name}/results.json, the run of "
         f"`make sim KIT={kit_name}` ({res.get('finished', 'date not recorded')}){_made(res)}; corners: {', '.join(res['corners'])} "
         f"({'full' if res['full'] else 'short form'}); resistor TC simulated with tc_mode={res['tc_mode']}.", "",
         _elsewhere(kit_name, out), "", table.replace("# Spec check", "## Specification"), ""]
    listed = unmet.find(kit_name, "osc")
    if listed:
        L += ["## Not met or not built (spec/unmet.toml: the limit stays; the reason and the next step)", ""]
        L += unmet.markdown(listed)
        L += [""]
    L += ["## Hand analysis against simulation (tt, 37 C, nominal VDD, code 128)", "",
          "| figure | hand | simulated | error |", "|---|---|---|---|"]

    def row(name, hand, sim, scale=1.0, unit=""):
        if sim is None:
            L.append(f"| {name} | {hand:.4g} {unit} | - | - |")
            return
        s = sim * scale
        L.append(f"| {name} | {hand:.4g} {unit} | {s:.4g} {unit} | {100 * (hand / s - 1):+.1f} % |")
    row("f (kHz)", p["f_kHz"], nom.get("f"), 1e-3)
    row("T' ramp (us)", p["t_ramp_us"], nom.get("t_ramp"), 1e6)
    row("t_delay (us)", p["t_delay_us"], nom.get("t_delay"), 1e6)
    row("V_REF (mV)", p["v_ref_mV"], nom.get("vref"), 1e3)
    row("total current (nA)", p["i_total_nA"], nom.get("i_total"), 1e9)
    for k, h in p["current_nA"].items():
        key = {"ptat_core": "vdd_ptat", "iref": "vdd_iref", "icap": "vdd_icap", "ota": "vdd_ota",
               "logic": "vdd_logic"}[k]
        row(f"  current {k} (nA)", h, nom.get("currents", {}).get(key), 1e9)
    L.append(f"| output stage (nA) | - | {nom.get('currents', {}).get('vdd_out', 0) * 1e9:.3g} | - |")
    L += ["", "The t_delay hand model (eqs. 2.24-2.26) and the logic current are the weakest estimates; "
          "the period split is measured as in thesis 3.2.1 (T' from the start of charge to the mean V_REF).", ""]
    L += ["## Two-point calibration (37 C, nominal VDD, codes 64 and 192)", "",
          "| corner | T(64) us | T(192) us | N interpolated | code | calibrability margins (eq. 5.3) |",
          "|---|---|---|---|---|---|"]
    for c, e in res["calibration"].items():
        mg = e.get("calib_margin")
        L.append(f"| {c} | {e['t1'] * 1e6 if e.get('t1') else float('nan'):.3f} | "
                 f"{e['t2'] * 1e6 if e.get('t2') else float('nan'):.3f} | {e.get('n_exact', float('nan')):.1f} | "
                 f"{e.get('code', '-')} | {('%.2f / %.2f' % tuple(mg)) if mg else '-'} |")
    L += ["", "## Frequency after trim over temperature and supply", "", "![f](f_vs_T_VDD.png)", "",
          "| corner | T (C) | VDD (V) | f (kHz) | error (%) | I_DD (nA) | T' (us) | t_delay (us) |",
          "|---|---|---|---|---|---|---|---|"]
    for c, rows in res["pvt"].items():
        for r in sorted(rows, key=lambda r: (r["temp"], r["vdd"])):
            if r["f"]:
                L.append(f"| {c} | {r['temp']:g} | {r['vdd']:g} | {r['f'] / 1e3:.3f} | {r['err_pct']:+.2f} | "
                         f"{r['i_total'] * 1e9:.1f} | {r['t_ramp'] * 1e6 if r['t_ramp'] else 0:.2f} | "
                         f"{r['t_delay'] * 1e6 if r['t_delay'] else 0:.2f} |")
            else:
                L.append(f"| {c} | {r['temp']:g} | {r['vdd']:g} | no oscillation | - | - | - | - |")
    L += ["", "Datasheet-only figures (thesis definitions, compared, not pass marks):", ""]
    if d.get("tc_ppm") is not None:
        L.append(f"- TC (eq. 1.2, 20-42 C, nominal VDD, tt, tc_mode={res['tc_mode']}): {d['tc_ppm']:+.0f} ppm/C "
                 f"(thesis measured 240 ppm/C)")
    for mode in ("model",):
        if d.get(f"tc_ppm_{mode}") is not None and mode != res["tc_mode"]:
            L.append(f"- TC with the kit's resistor model as shipped (tc_mode={mode}, xhigh_po TC lost in "
                     f"ngspice): {d[f'tc_ppm_{mode}']:+.0f} ppm/C")
    if d.get("line_pct_per_v") is not None:
        L.append(f"- Line sensitivity (eq. 1.1, 37 C, tt): {d['line_pct_per_v']:+.2f} %/V (thesis -0.7 %/V)")
    nz, jt = res.get("noise") or {}, res.get("jitter") or {}
    if nz and jt.get("ok"):
        try:
            lo, hi = measure.jitter_interval(jt)
            ci = f"{lo:.3f}..{hi:.3f}"
        except (KeyError, TypeError, ValueError) as e:
            ci = f"not computable ({e})"
        seed = f"noise seed {jt['noise_seed']}" if "noise_seed" in jt else "a fixed seed"
        L.append(f"- Jitter: comparator front end at its switching point (.noise, static bias) refers "
                 f"{nz['density'] * 1e9:.0f} nV/rtHz (white-equivalent, 1 kHz-1 MHz) to its input; white noise "
                 f"of that density (trnoise's waveform, a Gaussian sample every {nz['nt'] * 1e9:.0f} ns, drawn by numpy at "
                 f"{seed}: cotile/sim/benches.py noise_source) in series with the comparator input gives "
                 f"{jt['rms'] * 1e9:.1f} ns rms period jitter = {jt['rms_pct']:.3f} % of T over {jt['n_periods']} "
                 f"periods; {100 * measure.JITTER_CONFIDENCE:g} % confidence interval {ci} % of T "
                 f"(chi-square, {jt['n_periods'] - 1} degrees of freedom: one draw of {jt['n_periods']} periods "
                 f"scatters +-{100 / math.sqrt(2 * (jt['n_periods'] - 1)):.0f} %), judged on its upper end"
                 f"{_made(jt)} (thesis: 0.064 % simulated, 0.39 % measured).")
    al = jt.get("allan") or []
    if jt.get("ok") and al:
        pts = ", ".join(f"{a['sigma'] * 1e6:.0f} ppm at {a['tau'] * 1e6:.0f} us (N={a['n']}, {a['pairs']} pairs)"
                        for a in al)
        last = al[-1]
        ext = last["sigma"] * math.sqrt(last["tau"] / 1.0)
        L.append(f"- Allan deviation from N-period jitter (eq. 1.12, same transient-noise run): {pts}. "
                 f"Extrapolated to 1 s as white FM noise (sigma ~ tau^-1/2; flicker and drift, which set the "
                 f"thesis's floor, are not in a {jt['n_periods']}-period run): {ext * 1e6:.2f} ppm. "
                 "Compared only: thesis 49 ppm measured at 1 s.")
    else:
        L.append("- Allan deviation from N-period jitter (eq. 1.12): no jitter run in this build; thesis 49 ppm at 1 s.")
    L += ["", "## Current", "", "![current](current.png)", "",
          "Current ratio over -15..55 C per corner: " + ", ".join(
              [f"{c} {v:.2f}x" for c, v in d["i_ratio"].items()] +
              [f"{c} not decided ({why})" for c, why in (d.get("i_ratio_undecided") or {}).items()]), ""]
    L += ["## Reference resistor unit (80 kOhm)", "", "![unit](resistor_unit_tc.png)", "",
          f"Flavours: {kit.res_neg.device} (negative TC) and {kit.res_pos.device} (positive TC). "
          f"Negative-TC share {res['unit']['neg_fraction']:.3f} (strips {res['design']['unit_neg_l']:.3g} um and "
          f"{res['design']['unit_pos_l']:.4g} um). Target TC {res['unit']['tc_target_ppm']:.0f} ppm/C = "
          "-(t_delay/T') x TC(t_delay), so that the resistor cancels the delay drift; clipped to what the flavours "
          "reach with a real negative-TC strip in every unit.", ""]
    for mode, v in res["unit"]["unit_check"].items():
        L.append(f"- unit as drawn, tc_mode={mode}: R(27 C) = {v['r27'] / 1e3:.2f} kOhm, TC 20-42 C = "
                 f"{v['tc_ppm']:+.0f} ppm/C")
    lv = res["unit"].get("ladder_views")
    if lv:
        e = lv["err_ppm"]
        drift = max(abs(a - b) for a, b in zip(e["42.0"], e["20.0"])) / 22.0
        L += ["", f"Transients simulate the bench view of R_REF (series units merged, heads kept; "
              f"docs/decisions.md 6). Against the signed-off unit-by-unit view (DC, codes "
              f"{', '.join(str(c) for c in lv['codes'])}, -15..55 C): largest difference {lv['err_max_ppm']:.0f} ppm, "
              f"its drift over 20-42 C {drift:.2f} ppm/C (a static part the trim removes)."]
    L += ["", "## Start-up and enable", "", "| case | VDD | first crossing after the ramp | settled within 1 % |",
          "|---|---|---|---|"]
    for k, v in res["startup"].items():
        if v.get("ok"):
            ts = f"{v['t_settled'] * 1e6:.1f} us" if v.get("t_settled") else "-"
            L.append(f"| {k} | {v['vdd']} V | {v['t_first'] * 1e6:.1f} us | {ts} |")
        else:
            L.append(f"| {k} | {v['vdd']} V | no oscillation | - |")
    en = res.get("enable", {})
    if en.get("ok"):
        L += ["", f"Enable bench (en toggled mid-pulse, a 0.7 us drop-out, a 2 us enable): {en['n_high']} high "
              f"pulses, shortest high {en['min_high'] * 1e6:.2f} us, shortest low {en['min_low'] * 1e6:.2f} us, "
              f"runts {len(en['runts'])}, late edges {len(en['late_edges'])}."]
    L += ["", "## Waveforms", "", "![waves](waveforms.png)", ""]
    path = out / "datasheet.md"
    path.write_text("\n".join(L) + "\n")
    return path
