"""The compile step: resistor-unit sweep -> hand design -> netlists, per kit."""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .analysis import design as hand
from .blocks import netlist
from .kits import get_kit
from .sim import benches
from .sim.ngspice import SimError

ROOT = Path(__file__).resolve().parents[1]
VIEW_CODES = (0, 64, 128, 192, 255)     # bench view vs signed-off view of R_REF
VIEW_TEMPS = (-15.0, 20.0, 37.0, 42.0, 55.0)


def build_dir(kit_name: str) -> Path:
    return ROOT / "build" / kit_name


def say(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def resistor_unit(kit, build: Path) -> dict:
    """The TC sweep of the 80 kOhm unit (issue: ratio chosen by simulation), per tc_mode."""
    cases, meta = [], {}
    for mode in kit.tc_modes:
        name, folder, deck, resistors = benches.res_unit_cases(kit, build, mode)
        cases.append((name, folder, deck))
        meta[name] = (mode, resistors)
    runs = benches.run(cases, kit, "resistor flavours")
    out = {}
    for name, (mode, resistors) in meta.items():
        r = runs[name]
        if not r.ok or not r.results:
            raise SimError(f"{kit.name}: resistor sweep {name} failed, see {r.folder}/ngspice.log")
        out[mode] = benches.fit_flavours(r, resistors, kit)
    return out


def compile_kit(kit_name: str, build: Path | None = None) -> dict:
    """Size and netlist the oscillator; returns the context the benches use.  `build`: another
    folder than build/<kit> (tests)."""
    kit = get_kit(kit_name)
    build = build or build_dir(kit_name)
    build.mkdir(parents=True, exist_ok=True)
    say(f"[{kit.name}] compile: resistor unit sweep, hand design, netlists")
    flavours = resistor_unit(kit, build)
    mode = kit.tc_modes[0]
    fl = flavours[mode]
    # provisional sizing for the TC target: -(t_delay / T') TC(t_delay), fraction-independent
    provisional = hand.size(kit, dict(neg_fraction=0.5, r_neg_sq=fl["neg"][27][0], r_pos_sq=fl["pos"][27][0],
                                      tc_unit_ppm=0.0))
    target = provisional.predictions["tc_r_target_ppm"]
    f_min = kit.res_neg_min_squares * fl["neg"][27][0] / hand.period.R_UNIT
    fraction, sweep = benches.choose_fraction(fl, target, f_min)
    tc_unit = benches.tc_ppm(benches.unit_curve(fl, fraction))
    unit = dict(neg_fraction=fraction, r_neg_sq=fl["neg"][27][0], r_pos_sq=fl["pos"][27][0], tc_unit_ppm=tc_unit)
    d = hand.size(kit, unit)
    # bench view: series ladder units merged, heads kept (netlist._ladder_helpers)
    merge = {k: tuple(fl[k][27]) for k in ("neg", "pos")}
    paths = netlist.write_netlists(kit, d, build / "netlist", merge=merge)
    # one correction of R_PTAT by simulation: the ACM hand value misses by tens of % in moderate
    # inversion (the thesis saw 17.5 nA for 15.4 nA); the hand figure stays in the report
    ptat_hand_units, ptat_sim = d.r_ptat_units, []
    for _ in range(2):
        i_sim = _ptat_current(kit, build, d)
        ptat_sim.append(dict(units=d.r_ptat_units, i_unit=i_sim))
        new_units = max(1, round(d.r_ptat_units * i_sim / hand.I_UNIT))
        if new_units == d.r_ptat_units:
            break
        d = hand.size(kit, unit, r_ptat_units=new_units)
        paths = netlist.write_netlists(kit, d, build / "netlist", merge=merge)
    # verify the unit as drawn, in every tc_mode
    ladder_unit = netlist.render_block(kit, d, "ladder_unit")
    cases = []
    for m in kit.tc_modes:
        name, folder, deck, _ = benches.res_unit_cases(kit, build, m, unit_netlist=ladder_unit, tag="unit")
        cases.append((name, folder, deck))
    # the bench view against the signed-off view: R_REF(N) at both, DC
    ctx = benches.Ctx(kit=kit, build=build, netlist=paths["osc_bench"], netlist_split=paths["osc_split"],
                      tc_mode=mode, netlist_signoff=paths["osc"])
    for view in ("osc", "osc_bench"):
        cases.append(benches.rref_dc_case(ctx, f"rref_{view}", paths[view], VIEW_CODES, VIEW_TEMPS, view=view))
    runs = benches.run(cases, kit, "ladder_unit as drawn, ladder views")
    tab = {v: benches.rref_table(runs[f"rref_{v}"], VIEW_CODES, VIEW_TEMPS) for v in ("osc", "osc_bench")}
    err = {t: (tab["osc_bench"][t] / tab["osc"][t] - 1) * 1e6 for t in VIEW_TEMPS}
    ladder_views = dict(codes=list(VIEW_CODES), temps=list(VIEW_TEMPS),
                        r_signoff={str(t): tab["osc"][t].tolist() for t in VIEW_TEMPS},
                        err_ppm={str(t): err[t].tolist() for t in VIEW_TEMPS},
                        err_max_ppm=float(max(abs(e).max() for e in err.values())))
    unit_check = {}
    for m in kit.tc_modes:
        r = runs[f"res_unit_{m}"]
        rt = {t: r.results[f"unit@{t}"] for t in benches.TEMPS_TC}
        unit_check[m] = dict(r_of_t=rt, tc_ppm=benches.tc_ppm(rt), r27=rt[27])
    info = dict(kit=kit.name, tc_mode=mode, ptat_hand_units=ptat_hand_units, ptat_sim=ptat_sim, tc_target_ppm=target, neg_fraction=fraction, sweep=sweep,
                flavours={m: {k: {str(t): v for t, v in fl_.items()} for k, fl_ in f.items()}
                          for m, f in flavours.items()},
                unit_check=unit_check, ladder_views=ladder_views, design=d.to_dict())
    (build / "design.json").write_text(json.dumps(info, indent=1, default=str))
    return dict(ctx=ctx, design=d, info=info)


def _ptat_current(kit, build: Path, d) -> float:
    from .sim import ngspice
    deck = benches.render("ptat_op", kit=kit, d=d, temp=hand.T_NOM, corner="tt", vdd=kit.vdd_nom,
                          models=kit.model_lines("tt", build=build),
                          netlist=build / "netlist" / "osc.sp")
    r = ngspice.run_deck("ptat_op", build / "sim" / "ptat_op", deck, kit)
    if not r.ok or "iunit" not in r.results:
        raise SimError(f"{kit.name}: PTAT operating point failed, see {r.folder}/ngspice.log")
    return abs(r.results["iunit"])
