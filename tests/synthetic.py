"""Synthetic bench results for the checks' tests (no simulation): a results.json of the shape
cotile.check.measured reads, on which every oscillator row passes.  Every figure that a row
judges over several runs is computed by the check from the per-run rows (cotile/aggregate.py),
so tests/test_check.py, tests/test_gates.py and tests/test_worst_case.py change one run's figure
and expect exactly that row to fail."""
from cotile import aggregate
from cotile.kits import get_kit

CORNERS = ("tt", "ss", "ff")
PVT_TEMPS = (20.0, 37.0, 42.0)
I_PVT, I_COLD, I_HOT = 90e-9, 80e-9, 100e-9          # current ratio 1.25 in every corner
MARGINS = [0.4, 0.3]                                   # eq. 5.3, both sides, every corner


def _run(c, t, v, **over):
    r = dict(corner=c, temp=t, vdd=v, f=32768 * 1.001, err_pct=0.1, i_total=I_PVT, t_ramp=13e-6,
             t_delay=2e-6, ok=True)
    r.update(over)
    return r


def osc_results(kit: str, corners=CORNERS) -> dict:
    """A results.json every oscillator row passes (the shape cotile.check.measured reads), with
    its corners in the order given (the per-corner tables follow it)."""
    k = get_kit(kit)
    vd = {"min": k.vdd_min, "nom": k.vdd_nom, "max": k.vdd_max}
    pvt = {c: [_run(c, t, v) for t in PVT_TEMPS for v in vd.values()] for c in corners}
    itemp = {c: [_run(c, -15.0, vd["nom"], i_total=I_COLD, err_pct=None, f=None),
                 _run(c, 55.0, vd["nom"], i_total=I_HOT, err_pct=None, f=None)] for c in corners}
    cal = {c: dict(ok=True, code=128, n_exact=128.2, calib_margin=list(MARGINS)) for c in corners}
    res = dict(kit=kit, corners=list(corners), vdd=vd, pvt=pvt, itemp=itemp, calibration=cal,
               nominal=dict(t_edge=2e-9, duty=0.5),
               enable=dict(ok=True, n_high=6, runts=[], late_edges=[], min_high=15e-6),
               jitter=dict(ok=True, rms_pct=0.05, n_periods=8),
               design=dict(predictions=dict(area_mm2=0.03)),
               startup={"min": dict(ok=True, t_first=20e-6, t_settled=40e-6),
                        "max": dict(ok=True, t_first=18e-6, t_settled=38e-6)})
    res["derived"] = aggregate.derived(res, k)
    return res


def trim_run(res: dict, corner: str) -> dict:
    """The corner's run at the trim point (37 C, nominal VDD): the f_trim, i_total, i_typ point."""
    return next(r for r in res["pvt"][corner] if r["temp"] == 37.0 and r["vdd"] == res["vdd"]["nom"])
