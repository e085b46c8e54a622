"""Synthetic bench results for the checks' tests (no simulation): a results.json of the shape
cotile.check.measured reads, on which every oscillator row passes, and on a laid-out kit the
layout flow's record of the drawn block beside it (the area row reads it there).  Every figure
that a row judges over several runs is computed by the check from the per-run rows
(cotile/aggregate.py), so tests/test_check.py, tests/test_gates.py and tests/test_worst_case.py
change one run's figure and expect exactly that row to fail.

store_results: the same for the store, the per-point rows (cell corner points, Monte Carlo
samples, leakage runs) that cotile.store.derived aggregates and cotile.store.check judges."""
import json
from pathlib import Path

from cotile import aggregate, store
from cotile.kits import get_kit
from cotile.signoff import LAID_OUT

NETLIST_SHA = "0" * 63 + "1"     # the fingerprint of the netlist both were made from (made up)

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
               netlist_sha256=NETLIST_SHA,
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


def drawn_layout(kit: str, w_um: float = 250.0, h_um: float = 200.0):
    """The layout flow's record of a drawn osc (cotile.signoff.flow.layout writes it: area =
    the top cell's bounding box, um^2) on a laid-out kit; None on a kit with no layout."""
    if kit not in LAID_OUT:
        return None
    return dict(gds="osc.gds", top="osc", area_um2=w_um * h_um, bbox=[-1.0, -2.0, w_um - 1.0, h_um - 2.0],
                netlist_sha256=NETLIST_SHA)


def set_drawn_area(record: dict, area_mm2: float, h_um: float = 200.0) -> None:
    """Redraw the record's bounding box to area_mm2 (height kept), its area with it."""
    x0, y0 = record["bbox"][:2]
    w = area_mm2 * 1e6 / h_um
    record.update(bbox=[x0, y0, x0 + w, y0 + h_um], area_um2=w * h_um)


def write_results(folder: Path, res: dict, layout=None) -> Path:
    """results.json into folder and, when given, the drawn block's record into folder/layout/
    osc.json, as the flow lays them out in build/<kit>/; returns the results path."""
    p = folder / "results.json"
    p.write_text(json.dumps(res))
    if layout is not None:
        (folder / "layout").mkdir(exist_ok=True)
        (folder / "layout" / "osc.json").write_text(json.dumps(layout))
    return p


# ------------------------------------------------------------------ the store
STORE_CORNERS = ("tt", "ss", "ff", "snfp", "fnsp")
STORE_TEMPS = (-15.0, 27.0, 55.0)
STORE_LEAK_CORNERS = ("tt", "ss", "ff")
N_MC = 8
SNM_FRAC = 0.3                       # hold SNM at VDD, fraction of VDD (the row's floor: 0.2)
LEAK = {"awake": dict(vdd=4e-9, p=1e-9, cell=50e-12),        # periphery parts (A), per cell (A)
        "ret": dict(vdd=1e-9, p=0.0, cell=5e-12)}
CELL_KEY = {"awake": "leak_nom", "ret": "leak_ret"}


def store_results(kit: str, reverse: bool = False, st=store) -> dict:
    """A store results.json on which every row of spec/store.toml passes, of the shape
    cotile.store.run_flow writes: every corner point and temperature of the cell bench, N_MC
    Monte Carlo samples, the 16 x 16 store's leakage at three corners (55 C), one pattern,
    loader, retention and DRV-hold deck.  Worst DRV 0.2 V below v_ret (the row wants 0.1 V),
    hold SNM 0.3 VDD (0.2), leakage a sixth (awake) and a fifth (retention) of its budget.
    reverse: the corner points, the samples and the leakage corners in the other order.
    `derived` is made by st.derived (a module under test: the product's, or a mutant copy)."""
    k = get_kit(kit)
    v_ret = store.design_choice(kit, store.load_spec())["v_ret"]
    drv = round(v_ret - 0.2, 4)
    snm = SNM_FRAC * k.vdd_nom
    keys = [f"{c}@{t:g}" for c in STORE_CORNERS for t in STORE_TEMPS]
    cells = {key: dict(drv=drv, drv_fails_at=round(drv - 0.05, 4), snm_drv=0.02, snm_nom=snm,
                       leak_nom=LEAK["awake"]["cell"], leak_ret=LEAK["ret"]["cell"], held=True) for key in keys}
    samples = [dict(seed=i + 1, drv=drv, drv_fails_at=round(drv - 0.01, 4), snm_drv=0.01, snm_nom=snm)
               for i in range(N_MC)]
    n = 256

    def part(mode):
        L = LEAK[mode]
        return dict(vdd=L["vdd"], p=L["p"], cell=n * L["cell"], total=L["vdd"] + L["p"] + n * L["cell"], held=True)
    leak = {cn: dict(ok=True, temps={"55": dict(awake=part("awake"), ret=part("ret"))}) for cn in STORE_LEAK_CORNERS}
    if reverse:
        cells = dict(reversed(list(cells.items())))
        samples = samples[::-1]
        leak = dict(reversed(list(leak.items())))
    ctl = f"{store.control_supply():g}"
    res = dict(kit=kit, form="ci", cell=dict(name="cell"), v_ret=v_ret, vdd=k.vdd_nom, store_array=[16, 16],
               pattern_array=[4, 8], cells=cells, worst_drv_point=keys[0],
               mc=dict(corner="ss", temp=-15.0, samples=samples), leak=leak,
               pattern={"pattern_shift": dict(ok=True, errors=0, reads=[])},
               loader={"pattern_shift": dict(ok=True, errors=0, loads=[])},
               controls={"planted_open_rwl": dict(ok=True, errors=1, reads=[])},
               retention={"ret_ss_-15C_s1": dict(corner="ss", temp=-15.0, seed=1, ok=True, supplies={
                   f"{v_ret:g}": dict(lost=0, bits=64, rounds=[]), ctl: dict(lost=32, bits=64, rounds=[])})},
               drv_hold={"drvhold_ss_-15C": dict(corner="ss", temp=-15.0, v=drv, ok=True, supplies={
                   f"{drv:g}": dict(lost=0, bits=4, rounds=[])})})
    res["derived"] = st.derived(res)
    return res
