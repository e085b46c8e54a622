"""Hand analysis: the thesis equations as pure functions."""
import math

import pytest

from cotile.analysis import design, ota, period, ptat
from cotile.analysis.physics import gm_over_id, u_t
from cotile.kits import get_kit


def test_ptat_weak_inversion_matches_eq_2_15():
    # deep weak inversion: the ACM relation (eq. 2.10) reduces to U_T ln N (eq. 2.14)
    i, is1, n = 1e-12, 1e-6, 8
    assert ptat.v_s2_acm(i, is1, n, 37) == pytest.approx(ptat.v_s2(n, 37), rel=1e-3)


def test_ptat_moderate_inversion_needs_more_voltage():
    # thesis 2.2.1: the real current exceeds eq. 2.15 when M1 is not in deep weak inversion
    assert ptat.v_s2_acm(15e-9, 30e-9, 8, 37) > ptat.v_s2(8, 37) * 1.1


def test_current_acm_inverts_r_ptat_acm():
    r = ptat.r_ptat_acm(15e-9, 40e-9, 8, 37)
    assert ptat.current_acm(r, 40e-9, 8, 37) == pytest.approx(15e-9, rel=1e-6)


def test_gm_over_id_weak_inversion_limit():
    assert gm_over_id(1e-6, 1.3, 27) == pytest.approx(1 / (1.3 * u_t(27)), rel=1e-5)


def test_cube_root_law():
    t1 = ota.t_small_signal(0.9, 10e-15, 10e-15, 1e-7, 1e-6, 1e4)
    t8 = ota.t_small_signal(0.9, 10e-15, 10e-15, 1e-7, 1e-6, 8e4)
    assert t1 / t8 == pytest.approx(2.0, rel=1e-9)


def test_ladder_span_and_step():
    assert period.r_total(0) == 2480e3
    assert period.r_total(255) == 7580e3
    assert period.r_total(128) == 5040e3
    with pytest.raises(ValueError, match="out of range"):
        period.r_total(256)


def test_two_point_interpolation_is_exact_on_a_line():
    t = lambda n: 20e-6 + n * 0.05e-6
    assert period.two_point_code(64, t(64), 192, t(192), t(137.3)) == pytest.approx(137.3)


def test_calibrability_margins_eq_5_3():
    th = period.half_period(32768)
    up, lo = period.calibrable(0.8 * th, 0.2 * th, 32768)
    assert up == pytest.approx(0.4) and lo == pytest.approx(0.4)
    up, lo = period.calibrable(0.3 * th, 0.5 * th, 32768)     # too much delay: not calibrable
    assert up < 0


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_design_meets_its_own_targets(kit):
    k = get_kit(kit)
    unit = dict(neg_fraction=0.1, r_neg_sq=k.res_neg.r_sq, r_pos_sq=k.res_pos.r_sq, tc_unit_ppm=0.0)
    d = design.size(k, unit)
    p = d.predictions
    assert p["f_kHz"] == pytest.approx(32.768, rel=1e-6)
    assert 80 < p["i_total_nA"] < 130
    assert min(p["calib_margins"]) > 0
    assert p["area_mm2"] < 0.06
    # every device within the kit's model range (the pMOS mirror unit may go to the pfet's lmax)
    for m, facts in ((d.m1, k.nfet_facts), (d.m2, k.nfet_facts), (d.p_unit, k.pfet_facts), (d.pair, k.pfet_facts),
                     (d.load, k.nfet_facts), (d.m6, k.nfet_facts), (d.sw_ladder, k.nfet_facts), (d.sw_dis, k.nfet_facts)):
        assert m.w >= k.wmin - 1e-9 and k.lmin - 1e-9 <= m.l <= facts.lmax


def test_offset_areas_give_the_target_sigma_and_pelgrom_scaling():
    from cotile.analysis import ota
    # one pair alone: sqrt(2) A / sqrt(WL); 4x area halves sigma
    s1 = ota.offset_sigma(6.0, 1.0, 4.0, 1e12, 0.7)
    assert abs(s1 - 2 ** 0.5 * 6.0) < 1e-9
    assert abs(ota.offset_sigma(6.0, 4.0, 4.0, 1e12, 0.7) - s1 / 2) < 1e-9
    for load_min in (0.1, 4.2, 100.0):
        wl_p, wl_l = ota.offset_areas(3.8, 6.0, 4.2, 0.65, load_min)
        assert wl_l >= load_min
        assert abs(ota.offset_sigma(6.0, wl_p, 4.2, wl_l, 0.65) - 3.8) < 1e-9


def test_sized_pair_meets_the_offset_budget():
    """The design's pair and load give sigma_os <= static limit / OFFSET_SIGMAS (kit's A_VT)."""
    from cotile.analysis import design, ota, period
    from cotile.analysis.physics import gm_over_id, i_spec
    for name in ("sky130", "sg13g2"):
        kit = get_kit(name)
        unit = dict(neg_fraction=0.1, r_neg_sq=kit.res_neg.r_sq, r_pos_sq=kit.res_pos.r_sq, tc_unit_ppm=0.0)
        d = design.size(kit, unit, 60)
        nf, pf = kit.nfet_facts, kit.pfet_facts
        i_half = d.i_unit * d.k_tail / 2
        ratio = (gm_over_id(i_half / i_spec(nf.i_sq, d.load.w, d.load.l, 37), nf.n, 37)
                 / gm_over_id(i_half / i_spec(pf.i_sq, d.pair.w, d.pair.l, 37), pf.n, 37))
        sigma = ota.offset_sigma(pf.avt, d.pair.area, nf.avt, d.load.area, ratio)
        limit = ota.TRIM_SHARE_OFFSET * d.predictions["v_ref_mV"]
        assert sigma <= limit / ota.OFFSET_SIGMAS * 1.02, (name, sigma, limit)


def test_mirror_rule_area_meets_its_budget_and_scales_as_pelgrom():
    from cotile.analysis import mirror
    share = 0.9
    a = mirror.min_area("sky130", 14.0, 6.0, 2, 1, 37.0, share)
    p = mirror.prediction("sky130", 14.0, 6.0, a, 2, 1, 37.0, share)
    assert p["three_sigma_pct"] == pytest.approx(mirror.budget_pct("sky130"))
    assert p["meets"]
    assert not mirror.prediction("sky130", 14.0, 6.0, a * 0.98, 2, 1, 37.0, share)["meets"]
    # Pelgrom: 4x the area halves sigma_k; independent copies: k 2/1 gives sqrt(1/2 + 1), 1/1 sqrt(2)
    assert mirror.k_sigma(14.0, 6.0, 4 * a, 2, 1) == pytest.approx(mirror.k_sigma(14.0, 6.0, a, 2, 1) / 2)
    assert mirror.k_sigma(14.0, 6.0, a, 1, 1) / mirror.k_sigma(14.0, 6.0, a, 2, 1) == pytest.approx((2 / 1.5) ** 0.5)
    # the budget: the f_pvt window less the supply's share and the systematic reserve
    assert mirror.budget_pct("sky130") == pytest.approx(1.0 - 0.25 - mirror.SYSTEMATIC_RESERVE_PCT)
    # the trim's rounding: half of a 0.40 % step of R, times the ramp share, uniform
    assert mirror.rounding_sigma_pct(share) == pytest.approx(20e3 / 5.04e6 * share / 2 / 3 ** 0.5 * 100)
    # the drift goes with the distance from the trim point: none at the trim temperature
    assert mirror.drift_factor(20.0, 20.0) == 0.0
    assert mirror.drift_factor(37.0) == pytest.approx(17.0 / 293.15)
    # no budget left when the comparator's offset alone takes it
    with pytest.raises(ValueError):
        mirror.min_area("sky130", 14.0, 6.0, 2, 1, 37.0, share, sigma_os=0.05)


def _k_rule(name, unit=None):
    """The post-trim error rule (analysis/mirror.py) for the design's pMOS unit (or `unit`): its
    prediction (3 sigma at 20 C against the budget) and the unit itself."""
    from cotile.analysis import design, mirror
    from cotile.analysis.physics import gm_over_id, i_spec
    kit = get_kit(name)
    res_unit = dict(neg_fraction=0.1, r_neg_sq=kit.res_neg.r_sq, r_pos_sq=kit.res_pos.r_sq, tc_unit_ppm=0.0)
    d = design.size(kit, res_unit, 60)
    pf = kit.pfet_facts
    share = d.predictions["t_ramp_us"] * 1e-6 / (0.5 / 32768)
    m = unit or d.p_unit
    g = gm_over_id(d.i_unit / i_spec(pf.i_sq, m.w, m.l, design.T_NOM), pf.n, design.T_NOM)
    return mirror.prediction(name, g, pf.avt, m.area, d.k_ref, d.k_cap, design.T_NOM, share), m, d


def test_k_rule_fails_the_minimum_width_unit():
    """The rule can fail: sky130's W = 0.42 um, L = 10 um unit of the earlier design misses it."""
    from cotile.analysis import design
    p, _, _ = _k_rule("sky130", design.Mos(0.42, 10.0))
    assert not p["meets"] and p["three_sigma_pct"] > p["budget_pct"]


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_sized_pmos_unit_meets_the_post_trim_budget(name):
    """The design's pMOS unit keeps 3 sigma of the post-trim error at 20 C (mirror ratio k, the
    comparator's sized offset, the trim's rounding) within the budget (kit's A_VT, hand gm/I_D),
    sits at W >= the kit's wmatch and L <= its lmax (docs/decisions.md 18).  A kit whose unit
    misses the rule must have its figure row in spec/unmet.toml (row k_drift, with the 3 sigma this
    test computes), and a listed kit that meets it fails too."""
    from cotile import unmet
    kit = get_kit(name)
    p, m, d = _k_rule(name)
    pf = kit.pfet_facts
    meets = p["meets"] and m.w >= max(kit.wmin, pf.wmatch) - 1e-9 and m.l <= pf.lmax + 1e-9
    assert d.predictions["mirror_rule"]["meets"] == p["meets"]
    problems = unmet.reconcile(name, "osc", "schematic", {("k_drift", None): meets})
    assert not problems, "\n".join(problems) + f"\n{name}: unit {m}, 3 sigma {p['three_sigma_pct']:.3f} % (budget {p['budget_pct']} %)"
    for r in unmet.find(name, "osc", "schematic", row="k_drift", kinds=("figure",)):
        assert r["best"]["value"] == pytest.approx(p["three_sigma_pct"], abs=0.005), (r["id"], p)
    if name == "sky130":
        # the unit keeps the W/L of the minimum-width unit: every pbias copy, the starved
        # inverters' current limits included, keeps its size
        assert m.w / m.l == pytest.approx(0.42 / 10.0)
