"""Synthetic bench results for the checks' tests (no simulation): a results.json of the shape
cotile.check.measured reads, on which every oscillator row passes, and on a laid-out kit the
layout flow's record of the drawn block beside it (the area row reads it there).
tests/test_check.py and tests/test_gates.py change one figure of it and expect exactly that row
to fail."""
import json
from pathlib import Path

from cotile.kits import get_kit
from cotile.signoff import LAID_OUT

NETLIST_SHA = "0" * 63 + "1"     # the fingerprint of the netlist both were made from (made up)


def osc_results(kit: str) -> dict:
    """A results.json every oscillator row passes (the shape cotile.check.measured reads)."""
    k = get_kit(kit)
    vd = {"min": k.vdd_min, "nom": k.vdd_nom, "max": k.vdd_max}
    corners = ("tt", "ss", "ff")
    pvt = {c: [dict(corner=c, temp=t, vdd=v, f=32768 * 1.001, err_pct=0.1, i_total=90e-9, t_ramp=13e-6,
                    t_delay=2e-6, ok=True) for t in (20.0, 37.0, 42.0) for v in vd.values()] for c in corners}
    return dict(kit=kit, corners=list(corners), vdd=vd, pvt=pvt, netlist_sha256=NETLIST_SHA,
                derived=dict(pvt_complete=True, i_total_max_nA=100.0, i_ratio={"tt": 1.3}, i_ratio_max=1.3,
                             calib_margin_min=0.3),
                nominal=dict(t_edge=2e-9, duty=0.5),
                enable=dict(ok=True, n_high=6, runts=[], late_edges=[], min_high=15e-6),
                jitter=dict(ok=True, rms_pct=0.05, n_periods=8),
                design=dict(predictions=dict(area_mm2=0.03)),
                startup={"min": dict(ok=True, t_first=20e-6, t_settled=40e-6),
                         "max": dict(ok=True, t_first=18e-6, t_settled=38e-6)})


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
