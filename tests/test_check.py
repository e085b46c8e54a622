"""The spec check must fail on a wrong circuit's figures and on a missing measurement."""
import copy
import json

import pytest

from cotile import check
from synthetic import osc_results, trim_run


def _results(kit="sg13g2"):
    return osc_results(kit)


def _run(tmp_path, res):
    p = tmp_path / "results.json"
    p.write_text(json.dumps(res))
    return check.check("sg13g2", p)


def test_good_figures_pass(tmp_path):
    misses, text = _run(tmp_path, _results())
    assert misses == 0, text


@pytest.mark.parametrize("mutate, row", [
    (lambda r: r["pvt"]["ss"][0].update(err_pct=1.4), "f_pvt"),
    (lambda r: trim_run(r, "ff").update(i_total=180e-9), "i_total"),
    (lambda r: _typ(r).update(i_total=100.1e-9), "i_typ"),       # just past the brief's 100 nA at tt
    (lambda r: r["pvt"]["tt"].remove(_typ(r)), "i_typ"),            # no tt run at the trim point: no figure
    (lambda r: r["itemp"]["ss"][1].update(i_total=2.3 * 80e-9), "i_ratio"),
    (lambda r: r["enable"]["runts"].append((1e-6, 2e-7)), "enable"),
    (lambda r: r.pop("jitter"), "jitter"),
    (lambda r: r["startup"]["min"].update(ok=False), "startup"),
    (lambda r: r["nominal"].update(duty=0.53), "duty"),
    (lambda r: r["pvt"]["ff"][4].update(ok=False, err_pct=None, i_total=None), "supply"),
    (lambda r: r["calibration"]["ff"].update(calib_margin=[0.4, -0.01]), "calibrable"),
])
def test_a_wrong_figure_fails(tmp_path, mutate, row):
    res = copy.deepcopy(_results())
    mutate(res)
    misses, text = _run(tmp_path, res)
    assert misses >= 1
    line = next(l for l in text.splitlines() if l.startswith("| ") and row_item(row) in l)
    assert line.rstrip().endswith("FAIL |")


def _typ(res):
    """The tt row at 37 C, nominal VDD: the i_typ row's point."""
    return next(r for r in res["pvt"]["tt"] if r["temp"] == 37.0 and r["vdd"] == res["vdd"]["nom"])


def test_typical_current_just_inside_the_brief_figure_passes(tmp_path):
    res = copy.deepcopy(_results())
    _typ(res).update(i_total=99.9e-9)
    misses, text = _run(tmp_path, res)
    assert misses == 0, text
    assert "| 99.9 nA |" in text


def row_item(rid):
    return next(r["item"] for r in check.load_spec() if r["id"] == rid)
