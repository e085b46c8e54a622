"""The hand analysis as a table: sizes and predictions, with the simulated value beside when
a simulation of this kit exists (build/<kit>/results.json)."""
from __future__ import annotations

import json
from pathlib import Path

from ..analysis import design
from ..kits import get_kit

ROOT = Path(__file__).resolve().parents[2]


def hand_table(kit_name: str) -> str:
    kit = get_kit(kit_name)
    res_path = ROOT / "build" / kit_name / "results.json"
    res = json.loads(res_path.read_text()) if res_path.is_file() else None
    if res:
        d = res["design"]
        p = d["predictions"]
    else:
        unit = dict(neg_fraction=0.1, r_neg_sq=kit.res_neg.r_sq, r_pos_sq=kit.res_pos.r_sq, tc_unit_ppm=0.0)
        dd = design.size(kit, unit)
        d, p = dd.to_dict(), dd.predictions
    lines = [f"Hand design, {kit_name} ({'as simulated in ' + str(res_path) if res else 'kit-fact resistor unit'})",
             "", "sizes (um):"]
    for k in ("m1", "m2", "p_unit", "pair", "load", "m6", "sw_dis", "sw_ladder"):
        m = d[k]
        lines.append(f"  {k:10s} W={m['w']:<6g} L={m['l']:<6g} m={m['m']}")
    lines.append(f"  C_ramp = {d['c_ramp'] * 1e12:.3f} pF (MIM {d['cap_side']} x {d['cap_side']} um), "
                 f"R_PTAT = {d['r_ptat_units']} x 80 kOhm, unit strips {d['unit_neg_l']} / {d['unit_pos_l']} um")
    nom = (res or {}).get("nominal", {})
    sim = {"f_kHz": nom.get("f", 0) / 1e3 if nom.get("f") else None,
           "t_ramp_us": nom.get("t_ramp", 0) * 1e6 if nom.get("t_ramp") else None,
           "t_delay_us": nom.get("t_delay", 0) * 1e6 if nom.get("t_delay") else None,
           "v_ref_mV": nom.get("vref", 0) * 1e3 if nom.get("vref") else None,
           "i_total_nA": nom.get("i_total", 0) * 1e9 if nom.get("i_total") else None}
    lines += ["", f"{'prediction':14s} {'hand':>10s} {'simulated':>10s} {'error':>8s}"]
    for k, v in p.items():
        if isinstance(v, (int, float)):
            s = sim.get(k)
            err = f"{100 * (v / s - 1):+.1f}%" if s else ""
            lines.append(f"{k:14s} {v:10.4g} {s if s is None else round(s, 4)!s:>10s} {err:>8s}")
    return "\n".join(lines)
