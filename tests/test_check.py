"""The spec check must fail on a wrong circuit's figures and on a missing measurement."""
import copy
import json

import pytest

from cotile import check
from cotile.signoff import LAID_OUT
from synthetic import drawn_layout, osc_results, set_drawn_area, trim_run, write_results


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


# ------------------------------------------------------------------ the area row (issue 33)
def _area_line(text):
    return next(l for l in text.splitlines() if l.startswith(f"| {row_item('area')} |"))


def _check_area(tmp_path, kit, res=None, layout="drawn"):
    res = res or osc_results(kit)
    lay = drawn_layout(kit) if layout == "drawn" else layout
    return _area_line(check.check(kit, write_results(tmp_path, res, lay))[1])


def test_laid_out_and_unlaid_kits_are_the_ones_the_tests_assume():
    assert "sky130" in LAID_OUT and "sg13g2" not in LAID_OUT


@pytest.mark.parametrize("area, verdict", [(0.05994, "PASS"), (0.06006, "FAIL")])
def test_area_row_holds_the_drawn_block_just_inside_and_just_past_the_limit(tmp_path, area, verdict):
    """sky130 is laid out: the row's figure is the drawn block's (the estimate, 0.03 in the
    synthetic results, passes either way and must not be what is judged)."""
    lay = drawn_layout("sky130")
    set_drawn_area(lay, area)
    line = _check_area(tmp_path, "sky130", layout=lay)
    assert f"| {area:.4g} mm2 |" in line and "drawn osc" in line and "top cell's bounding box" in line, line
    assert line.rstrip().endswith(f"{verdict} |"), line


def test_area_row_states_the_margin_to_the_limit(tmp_path):
    lay = drawn_layout("sky130", w_um=297.8, h_um=191.7)        # the size issue 33 measured: 0.0571 mm^2
    line = _check_area(tmp_path, "sky130", layout=lay)
    assert "| 0.05709 mm2 |" in line and "297.8 x 191.7 um" in line and "4.9 % below the limit" in line, line


@pytest.mark.parametrize("garble", [
    lambda folder: None,                                                         # no record at all
    lambda folder: (folder / "layout" / "osc.json").write_text("{ not json"),
    lambda folder: (folder / "layout" / "osc.json").write_text("[]"),
])
def test_laid_out_kit_without_its_layout_record_fails_and_never_uses_the_estimate(tmp_path, garble):
    res = osc_results("sky130")
    (tmp_path / "layout").mkdir()
    garble(tmp_path)
    line = _area_line(check.check("sky130", write_results(tmp_path, res))[1])
    assert line.rstrip().endswith("FAIL |") and "| - mm2 |" in line and "not used" in line, line


@pytest.mark.parametrize("spoil", [
    lambda res, lay: lay.update(netlist_sha256="f" * 64),       # drawn from another netlist
    lambda res, lay: lay.pop("netlist_sha256"),
    lambda res, lay: res.pop("netlist_sha256"),                  # results of an older run
    lambda res, lay: lay.pop("area_um2"),
    lambda res, lay: lay.update(area_um2=float("nan")),
    lambda res, lay: lay.update(area_um2=0.5 * lay["area_um2"]),  # an area that is not the bounding box's
    lambda res, lay: lay.update(bbox=[0, 0, 1]),
])
def test_a_foreign_or_garbled_layout_record_fails_the_area_row(tmp_path, spoil):
    res, lay = osc_results("sky130"), drawn_layout("sky130")
    spoil(res, lay)
    line = _check_area(tmp_path, "sky130", res=res, layout=lay)
    assert line.rstrip().endswith("FAIL |") and "| - mm2 |" in line, line


def test_the_hand_estimate_stands_only_on_a_kit_with_no_layout(tmp_path):
    """sg13g2 (not laid out): the estimate, said plainly, even beside a stray layout record;
    just past the limit it fails.  sky130 with the estimate far past the limit and a drawn block
    inside it passes: the estimate is not read there."""
    res = osc_results("sg13g2")
    res["design"]["predictions"]["area_mm2"] = 0.0374
    lay = drawn_layout("sky130")
    set_drawn_area(lay, 0.07)
    line = _check_area(tmp_path, "sg13g2", res=res, layout=lay)
    assert "| 0.0374 mm2 | hand estimate, no layout | PASS |" in line, line
    res["design"]["predictions"]["area_mm2"] = 0.06006
    assert _check_area(tmp_path, "sg13g2", res=res, layout=None).rstrip().endswith("FAIL |")
    res = osc_results("sky130")
    res["design"]["predictions"]["area_mm2"] = 0.5
    line = _check_area(tmp_path, "sky130", res=res)
    assert "| 0.05 mm2 |" in line and "hand estimate 0.5000 mm2 not used" in line and line.rstrip().endswith("PASS |"), line
