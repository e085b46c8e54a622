"""Synthetic bench results for the checks' tests (no simulation): a results.json of the shape
cotile.check.measured reads, on which every oscillator row passes.  tests/test_check.py and
tests/test_gates.py change one figure of it and expect exactly that row to fail."""
from cotile.kits import get_kit


def osc_results(kit: str) -> dict:
    """A results.json every oscillator row passes (the shape cotile.check.measured reads)."""
    k = get_kit(kit)
    vd = {"min": k.vdd_min, "nom": k.vdd_nom, "max": k.vdd_max}
    corners = ("tt", "ss", "ff")
    pvt = {c: [dict(corner=c, temp=t, vdd=v, f=32768 * 1.001, err_pct=0.1, i_total=90e-9, t_ramp=13e-6,
                    t_delay=2e-6, ok=True) for t in (20.0, 37.0, 42.0) for v in vd.values()] for c in corners}
    return dict(kit=kit, corners=list(corners), vdd=vd, pvt=pvt,
                derived=dict(pvt_complete=True, i_total_max_nA=100.0, i_ratio={"tt": 1.3}, i_ratio_max=1.3,
                             calib_margin_min=0.3),
                nominal=dict(t_edge=2e-9, duty=0.5),
                enable=dict(ok=True, n_high=6, runts=[], late_edges=[], min_high=15e-6),
                jitter=dict(ok=True, rms_pct=0.05, n_periods=8),
                design=dict(predictions=dict(area_mm2=0.03)),
                startup={"min": dict(ok=True, t_first=20e-6, t_settled=40e-6),
                         "max": dict(ok=True, t_first=18e-6, t_settled=38e-6)})
