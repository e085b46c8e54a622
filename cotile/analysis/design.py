"""The hand design: from the brief's targets and the kit's facts to every device size.

`size(kit, unit)` is the only place a size is decided; the netlister reads the
returned `Design` and types no number of its own.  The designer's choices are the
named constants below, each with its reason.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field

from .. import spec
from . import mirror, ota, period, ptat
from .physics import gm_over_id, i_spec, u_t, wl_for

F_TARGET = 32768.0          # brief
T_NOM = 37.0                # trim temperature: body temperature, as the thesis
N_PTAT = 8                  # V_S2 = U_T ln 8 = 55.6 mV at 37 C: well above offset/noise, 8x area only
I_UNIT = 15e-9              # PTAT unit current: 7 units + logic keep the total near 100 nA
K_REF = 2                   # I_REF = 2 I_UNIT -> V_REF = 30 nA x 5.04 MOhm = 0.15 V (pMOS-input headroom at VDD min)
K_CAP = 1                   # I_CAP = I_UNIT; k = I_REF / I_CAP = 2 (eq. 2.4)
K_TAIL = 1                  # OTA tail current, units
K_M7 = 2                    # second-stage load: recovers the output fast, costs current only while low
STARVE_UNITS = (2, 12, 72, 432)  # current limits (units) of the starved inverters after the OTA: each
                            # stage crowbars at most its own limit while its input edge is slow; a
                            # ratio of 6 per stage costs ~r.C.dV per edge (even count: cross_n out)
IC_PMIRROR = 2.0            # pMOS mirrors in moderate inversion: low gm/Id -> good copy matching.  At
                            # the minimum width this needs L > 10 um; the unit keeps its W/L (inversion
                            # level) while it grows in area for the post-trim error (analysis/mirror.py)
IC_NCORE = 0.5              # M1 of the PTAT core (M2 then at IF/N, weak inversion as eq. 2.12 needs)
IC_PAIR = 0.1               # OTA input pair in weak inversion: largest gm for the delay (eq. 2.24)
IC_M6 = 0.1
L_MIRROR = 10.0             # long mirrors: output resistance and matching (thesis table 2.1 used L = 10);
                            # the pMOS unit goes longer, up to the kit's pfet lmax, at the same W/L
L_NCORE = 8.0
L_PAIR = 1.0
L_M6 = 0.5
L_LOAD = 4.0                # first-stage nMOS mirror load
R_PTAT_STRIPS = 4           # strip pairs of R_PTAT
L_STARVE = 0.5              # current limits need no matching: short L keeps the gate load off the bias lines
W_FINGER_MAX = 10.0         # a wider scaled device is drawn as m parallel copies (low layout tiers)
T_LOGIC = 0.4e-6            # starved inverter + OR + discharge of C (estimate, set by K_STARVE)
C_WIRE = 2e-15              # wiring estimate per internal node at schematic level
# ---- post-layout budget (issue 4; not used for sizing, the schematic keeps C_WIRE above)
C_WIRE_LAYOUT = spec.value("signoff", "chain_wiring", "max") / 1e15   # F: wiring per slow comparator-chain
                            # node as laid out (OTA x1/x2, its output, the starved-inverter outputs),
                            # the sign-off limit (spec/signoff.toml row chain_wiring, with its reason:
                            # the compact tier extracts 5.5-11.5 fF).  The sign-off holds the layout to
                            # it (cotile/signoff/flow.py chain_wiring_check); predictions() gives
                            # t_delay with it (t_delay_layout_us)


@dataclass
class Mos:
    w: float
    l: float
    m: int = 1

    @property
    def area(self) -> float:
        return self.w * self.l * self.m


@dataclass
class Design:
    kit: str
    vdd: float
    # bias
    i_unit: float
    n_ptat: int
    r_ptat_units: int
    m1: Mos
    m2: Mos
    p_unit: Mos
    # OTA
    pair: Mos
    load: Mos
    m6: Mos
    # core
    c_ramp: float
    cap_side: float
    sw_dis: Mos
    dis_stack: int
    inv_n: Mos
    inv_p: Mos
    # start-up
    su_p: Mos
    su_cap: Mos
    en_n: Mos
    en_p: Mos
    # ladder
    unit_neg_l: float
    unit_pos_l: float
    unit_neg_fraction: float
    sw_ladder: Mos
    sw_stack: int
    # multiplicities of the pMOS unit
    k_ref: int = K_REF
    k_cap: int = K_CAP
    k_tail: int = K_TAIL
    k_m7: int = K_M7
    starve_units: tuple = STARVE_UNITS
    decap: Mos = field(default_factory=lambda: Mos(4.0, 4.0))
    r_ptat_strips: int = 0
    su_mim_side: float = 0.0     # > 0: the start-up capacitor is a MIM plate of this side (um)
    r_ptat_neg_l: float = 0.0
    r_ptat_pos_l: float = 0.0
    starve_p: list = field(default_factory=list)   # current-limit devices per stage (pMOS, nMOS)
    starve_n: list = field(default_factory=list)
    predictions: dict = field(default_factory=dict)

    def to_dict(self):
        return asdict(self)


def _mos(i_d: float, i_f: float, i_sq: float, l: float, wmin: float, lmax: float = L_MIRROR) -> Mos:
    """Size a device for i_d at inversion i_f with length l; lengthen if W would fall below wmin."""
    wl = wl_for(i_d, i_f, i_sq)
    w = wl * l
    if w < wmin:
        l = min(lmax, wmin / wl)
        w = max(wmin, wl * l)
    return Mos(w=round(w, 2), l=round(l, 2))


def _grown(m: Mos, area: float, lmax: float = L_MIRROR, at_least: bool = False) -> Mos:
    """The same W/L (inversion level) at gate area >= `area` (um^2), for matching; past the
    models' L range, L stays at lmax and W takes the rest (deeper in weak inversion).
    at_least: W rounded up to 0.01 um, so the drawn area is never below `area`."""
    if m.w * m.l >= area:
        return m
    r = m.w / m.l
    l = round(min(lmax, math.sqrt(area / r)), 2)
    w = math.ceil(area / l * 100 - 1e-6) / 100 if at_least else round(area / l, 2)
    return Mos(w=w, l=l)


def _scaled(unit: Mos, k: float, l: float, wmin: float) -> Mos:
    """A device with k times the W/L of `unit`, at length l (longer if W would fall below wmin),
    as m equal parallel copies of W <= W_FINGER_MAX."""
    wl = k * unit.w / unit.l
    w = wl * l
    if w < wmin:
        l, w = wmin / wl, wmin
    m = max(1, math.ceil(w / W_FINGER_MAX - 1e-9))
    return Mos(w=round(w / m, 2), l=round(l, 2), m=m)


def on_grid(x: float, grid: float) -> float:
    """A drawn length on the kit's manufacturing grid (what the layout can draw and LVS sees)."""
    return round(round(x / grid) * grid, 6)


def unit_lengths(kit, neg_fraction: float, r_neg_sq: float, r_pos_sq: float) -> tuple[float, float]:
    """Lengths of the two strips of an 80 kOhm ladder unit from the simulated ohms per square."""
    r = period.R_UNIT
    l_neg = neg_fraction * r / r_neg_sq * kit.res_neg.width
    l_pos = (1 - neg_fraction) * r / r_pos_sq * kit.res_pos.width
    return on_grid(l_neg, kit.grid), on_grid(l_pos, kit.grid)


def size(kit, unit: dict, r_ptat_units: int | None = None) -> Design:
    """Size the oscillator for `kit`; `unit` is the resistor-unit result of the TC sweep
    (keys neg_fraction, r_neg_sq, r_pos_sq, tc_unit_ppm)."""
    nf, pf = kit.nfet_facts, kit.pfet_facts
    vdd = kit.vdd_nom
    i = I_UNIT

    # --- PTAT core (eqs. 2.14, 2.15): R made of ladder units so it tracks R_REF
    m1 = _mos(i, IC_NCORE, nf.i_sq, L_NCORE, kit.wmin)
    is1 = i_spec(nf.i_sq, m1.w, m1.l, T_NOM)
    r_ptat = ptat.r_ptat_acm(i, is1, N_PTAT, T_NOM)          # eq. 2.10 (eq. 2.15 in weak inversion)
    n_units = r_ptat_units or max(1, round(r_ptat / period.R_UNIT))
    m2 = Mos(m1.w, m1.l, N_PTAT)
    # pMOS unit: every pbias copy (PTAT mirror, M_REF, M_CAP, OTA tail and M7, start-up) is this
    # device, so the copies' ratios hold in any inversion.  Matched: W >= the kit's wmatch (below it
    # sky130's per-device width draw acts on the current with a strong temperature dependence),
    # reached at the same W/L by a longer L, up to the pMOS models' lmax; its area is checked
    # below against the post-trim error budget (analysis/mirror.py)
    p_unit = _mos(i, IC_PMIRROR, pf.i_sq, L_MIRROR, max(kit.wmin, pf.wmatch), lmax=pf.lmax)

    # --- OTA: pMOS pair (input common mode at V_REF ~ 0.15 V), nMOS mirror load, nMOS M6
    i_half = K_TAIL * i / 2
    pair = _mos(i_half, IC_PAIR, pf.i_sq, L_PAIR, kit.wmin)
    load = _mos(i_half, 1.0, nf.i_sq, L_LOAD, kit.wmin)
    # offset: the static limit TRIM_SHARE_OFFSET x V_REF sits OFFSET_SIGMAS sigma out; pair and
    # load grow in area at their inversion level (W/L kept) until Pelgrom gives that sigma
    v_ref = K_REF * i * period.r_total(period.CODE_NOMINAL)
    sigma_os = ota.TRIM_SHARE_OFFSET * v_ref * 1e3 / ota.OFFSET_SIGMAS
    for _ in range(3):   # the gm ratio moves a little when L stops at the model limit
        gm_ratio = (gm_over_id(i_half / i_spec(nf.i_sq, load.w, load.l, T_NOM), nf.n, T_NOM)
                    / gm_over_id(i_half / i_spec(pf.i_sq, pair.w, pair.l, T_NOM), pf.n, T_NOM))
        wl_pair, wl_load = ota.offset_areas(sigma_os, pf.avt, nf.avt, gm_ratio, load.area)
        pair, load = _grown(pair, wl_pair), _grown(load, wl_load)
    m6 = _mos(K_M7 * i, IC_M6, nf.i_sq, L_M6, kit.wmin)

    # --- switches
    stack = getattr(kit, "switch_stack", 1)
    sw_ladder = Mos(w=kit.ladder_sw_w, l=kit.ladder_sw_l)
    sw_dis = Mos(w=kit.dis_sw_w, l=kit.dis_sw_l)
    inv_n = Mos(w=kit.wmin, l=kit.logic_nl)   # custom logic and power-down devices: length from
    inv_p = Mos(w=kit.wmin, l=kit.logic_pl)   # the kit's leakage facts (kit module)
    su_p = Mos(w=kit.wmin, l=2.0)      # weak: kicks the core, does not hold it up
    su_cap = Mos(w=2.0, l=2.0)         # charged by one p_unit copy in ~C V / I_unit = a few us
    en_n = Mos(w=kit.wmin, l=kit.logic_nl)
    en_p = Mos(w=kit.wmin, l=0.5)

    # --- parasitics for the delay estimate (gate caps from the kit's Cox)
    cox_n, cox_p = nf.cox, pf.cox
    c_p1 = cox_n * m6.w * m6.l * 2 / 3 + C_WIRE
    c_l = cox_n * inv_n.w * inv_n.l + cox_p * inv_p.w * inv_p.l + C_WIRE + 2e-15
    temp = T_NOM
    gm1 = gm_over_id(i_half / i_spec(pf.i_sq, pair.w, pair.l, temp), pf.n, temp) * i_half
    i7 = K_M7 * i
    gm6 = gm_over_id(i7 / i_spec(nf.i_sq, m6.w, m6.l, temp), nf.n, temp) * i7

    # --- R, C and the period split (eqs. 2.4, 2.7); iterate because S_in depends on C
    r_nom = period.r_total(period.CODE_NOMINAL)
    k = K_REF / K_CAP
    t_d = 2e-6
    for _ in range(20):
        c = period.c_for(F_TARGET, t_d, k, r_nom)
        s_in = K_CAP * i / c
        parts = ota.comparator_delay(vdd=vdd, c_l=c_l, c_p1=c_p1, gm1=gm1, gm6=gm6, s_in=s_in,
                                     i_tail=K_TAIL * i, i_7=i7, i_6max=4 * i7, v_th6=nf.vth,
                                     t_logic=T_LOGIC)
        t_d = parts.total
    c_ramp = period.c_for(F_TARGET, t_d, k, r_nom)
    side = kit.cap_side_for(c_ramp)

    # pMOS unit area for the post-trim error (analysis/mirror.py): the mirror ratio k's Pelgrom
    # mismatch comes back as k (T_trim - T)/T; with the comparator's sized offset and the trim's
    # rounding, 3 sigma at 20 C must leave the supply's share of the +-1 % window.  Grown at the
    # same W/L (L first, to the pMOS lmax); gm/I_D rises as W/L grows past that: iterate
    ramp_share = period.t_ramp(k, r_nom, c_ramp) / period.half_period(F_TARGET)
    for _ in range(30):
        gm_id_p = gm_over_id(i / i_spec(pf.i_sq, p_unit.w, p_unit.l, T_NOM), pf.n, T_NOM)
        need = mirror.min_area(kit.name, gm_id_p, pf.avt, K_REF, K_CAP, T_NOM, ramp_share)
        grown = _grown(p_unit, need, lmax=pf.lmax, at_least=True)
        if grown == p_unit:
            break
        p_unit = grown
    else:       # the rule's gm/I_D saturates at 1/(n U_T), so this converges (sg13g2: 7 steps)
        raise ValueError(f"{kit.name}: the pMOS unit's area for the post-trim error did not settle "
                         f"(last {p_unit}, needs {need:.2f} um^2)")
    gm_id_p = gm_over_id(i / i_spec(pf.i_sq, p_unit.w, p_unit.l, T_NOM), pf.n, T_NOM)
    k_rule = mirror.prediction(kit.name, gm_id_p, pf.avt, p_unit.area, K_REF, K_CAP, T_NOM, ramp_share)
    k_rule.update(gm_id=gm_id_p, min_area_um2=mirror.min_area(kit.name, gm_id_p, pf.avt, K_REF, K_CAP, T_NOM,
                                                              ramp_share))

    # starved-inverter limits: same W/L ratio as k units, short L (gate area ~ L^2)
    starve_p = [_scaled(p_unit, k, L_STARVE, kit.wmin) for k in STARVE_UNITS]
    starve_n = [_scaled(m1, k, L_STARVE, kit.wmin) for k in STARVE_UNITS]

    neg_l, pos_l = unit_lengths(kit, unit["neg_fraction"], unit["r_neg_sq"], unit["r_pos_sq"])
    d = Design(kit=kit.name, vdd=vdd, i_unit=i, n_ptat=N_PTAT, r_ptat_units=n_units,
               m1=m1, m2=m2, p_unit=p_unit, pair=pair, load=load, m6=m6,
               c_ramp=c_ramp, cap_side=round(side, 2), sw_dis=sw_dis, dis_stack=kit.dis_stack,
               inv_n=inv_n, inv_p=inv_p, su_p=su_p, su_cap=su_cap, en_n=en_n, en_p=en_p,
               unit_neg_l=neg_l, unit_pos_l=pos_l, unit_neg_fraction=unit["neg_fraction"],
               sw_ladder=sw_ladder, sw_stack=stack, starve_p=starve_p, starve_n=starve_n)
    if kit.mos_cap_leaks:
        # the start-up capacitor as a MIM plate of the MOS capacitor's value (no gate current)
        d.su_mim_side = round(kit.cap_side_for(cox_n * su_cap.w * su_cap.l), 2)
    # R_PTAT: the same neg/pos share as a unit, in a few long strip pairs (fewer devices to
    # simulate and to draw than n_units separate units; the layout folds each strip)
    d.r_ptat_strips = R_PTAT_STRIPS
    per = n_units / R_PTAT_STRIPS
    d.r_ptat_neg_l, d.r_ptat_pos_l = on_grid(neg_l * per, kit.grid), on_grid(pos_l * per, kit.grid)
    i_acm = ptat.current_acm(n_units * period.R_UNIT, is1, N_PTAT, T_NOM)
    # after the simulation correction of R_PTAT the unit current is the design target; before it,
    # the ACM value of the hand R_PTAT
    i_ptat = I_UNIT if r_ptat_units else i_acm
    d.predictions = predictions(kit, d, i_ptat, parts, unit)
    d.predictions["mirror_rule"] = k_rule
    # post-layout t_delay: the same model with C_WIRE_LAYOUT on the OTA nodes, plus the starved
    # inverters' outputs charged by their own limits (C dV / I per edge, two edges per half
    # period: the crossing and the recovery); the chain's schematic delay stays in T_LOGIC
    dw = C_WIRE_LAYOUT - C_WIRE
    lay_parts = ota.comparator_delay(vdd=vdd, c_l=c_l + dw, c_p1=c_p1 + dw, gm1=gm1, gm6=gm6, s_in=s_in,
                                     i_tail=K_TAIL * i, i_7=i7, i_6max=4 * i7, v_th6=nf.vth, t_logic=T_LOGIC)
    chain = sum(2 * dw * (vdd / 2) / (k * i) for k in STARVE_UNITS)
    d.predictions["t_delay_layout_us"] = (lay_parts.total + chain) * 1e6
    d.predictions["i_unit_acm_nA"] = i_acm * 1e9
    return d


def predictions(kit, d: Design, i_u: float, parts, unit) -> dict:
    """Hand predictions that the benches measure, at 37 C, tt, nominal supply."""
    r_nom = period.r_total(period.CODE_NOMINAL)
    k = d.k_ref / d.k_cap
    t_ramp = period.t_ramp(k, r_nom, d.c_ramp)
    t_d = parts.total
    # dynamic current of the logic: C V f per switching node (estimate: 8 nodes of 5 fF at 2 f
    # and the 50 fF load at f)
    f = period.frequency(k, r_nom, d.c_ramp, t_d)
    i_logic = (8 * 5e-15 * 2 * f + 50e-15 * f) * d.vdd
    budget = {
        "ptat_core": 2 * i_u,
        "iref": d.k_ref * i_u,
        "icap": d.k_cap * i_u,
        "ota": d.k_tail * i_u,
        "logic": i_logic,
    }
    # t_delay temperature coefficient: the slew parts scale as 1/I (I PTAT -> -1/T_abs)
    tc_td_ppm = -1e6 / (T_NOM + 273.15)
    tc_r_target = -(t_d / t_ramp) * tc_td_ppm
    area = area_estimate(kit, d)
    return {
        "i_unit_nA": i_u * 1e9,
        "v_ref_mV": d.k_ref * i_u * r_nom * 1e3,
        "v_s2_mV": i_u * d.r_ptat_units * period.R_UNIT * 1e3,
        "v_s2_weak_mV": ptat.v_s2(d.n_ptat, T_NOM) * 1e3,
        "k": k,
        "r_nom_MOhm": r_nom / 1e6,
        "c_ramp_pF": d.c_ramp * 1e12,
        "t_ramp_us": t_ramp * 1e6,
        "t_delay_us": t_d * 1e6,
        "t_delay_fall_us": parts.fall * 1e6,
        "t_delay_recovery_us": parts.recovery * 1e6,
        "f_kHz": f / 1e3,
        "current_nA": {key: v * 1e9 for key, v in budget.items()},
        "i_total_nA": sum(budget.values()) * 1e9,
        "i_ratio_m15_55": ptat.current_vs_temp(1, 55, 0) / ptat.current_vs_temp(1, -15, 0),
        "tc_tdelay_ppm": tc_td_ppm,
        "tc_r_target_ppm": tc_r_target,
        "tc_unit_ppm": unit["tc_unit_ppm"],
        "tc_f_ppm": -((t_ramp * unit["tc_unit_ppm"] + t_d * tc_td_ppm) / (t_ramp + t_d)),
        "area_mm2": area,
        "calib_margins": period.calibrable(t_ramp, t_d, F_TARGET),
    }


def area_estimate(kit, d: Design) -> float:
    """Area in mm^2: resistor strips at the kit pitch, the MIM plate, devices at 4x W.L,
    standard cells at their footprint, 30 % routing.  A lower bound: on sky130 it reads 0.0290
    against the drawn block's 0.0571 mm^2 (2026-12-17; body rings, tiers, buses and risers are not
    in it), so the spec check holds it only on a kit with no layout (cotile/check.py area)."""
    n_units = period.N_FIXED_UNITS + 69 + d.r_ptat_units   # 69 units in the binary ladder
    strips = n_units * (d.unit_neg_l * kit.res_neg.pitch + d.unit_pos_l * kit.res_pos.pitch)
    cap = (d.cap_side + 2) ** 2
    dev = 4 * (d.m1.area * (1 + d.n_ptat) + d.p_unit.area * 12 + d.pair.area * 2 + d.load.area * 2
               + d.m6.area + d.su_cap.area + 24 * d.sw_ladder.area * d.sw_stack)
    cells = 20 * kit.cell_area
    return (strips + cap + dev + cells) * 1.3 / 1e6
