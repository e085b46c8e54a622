"""Layout (issue 4), sky130: drawers, the rref block through Magic/KLayout DRC, netgen LVS and
the layout rule script, and the planted layout faults.  Everything is generated under
build/test_layout/ (never the product's build/sky130/layout).  About a minute on 2 cores."""
import json
import re
import shutil
from pathlib import Path

import gdstk
import pytest

from cotile.analysis import design
from cotile.blocks import netlist, rref_layout
from cotile.kits import get_kit
from cotile.layout import Canvas, route
from cotile.layout import devices as dv
from cotile.signoff import faults, flow, klayout, magic, netgen, postlayout_osc, rules

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "test_layout"
# The whole module runs in make test's sky130 process (tests/conftest.py): its module fixtures
# draw into BUILD, which one process only may write, and two of its tests write build/sky130
# (the library copy with the xhigh_po card TC; the post-layout page's netlists and runs).
pytestmark = pytest.mark.build_kit("sky130")
KIT = get_kit("sky130")
LAY = KIT.layout


def _area(cv, layer):
    l, d = LAY.layer(layer)
    return [p.bounding_box() for p in cv.cell.polygons if (p.layer, p.datatype) == (l, d)]


# ------------------------------------------------------------------ fast drawer tests
def test_resistor_only_at_the_kit_widths():
    cv = Canvas(LAY, "r")
    with pytest.raises(ValueError, match="does not extract"):
        dv.res_poly(cv, "xhigh", 0.5, 2.0)
    with pytest.raises(ValueError, match="flavour"):
        dv.res_poly(cv, "medium", 0.35, 2.0)


@pytest.mark.parametrize("w", [0.35, 0.69, 1.41])
def test_resistor_body_is_polyres_length_and_heads_are_contacted(w):
    cv = Canvas(LAY, "r")
    ports = dv.res_poly(cv, "xhigh", w, 3.0)
    (pr,) = _area(cv, "polyres")
    assert pr[1][1] - pr[0][1] == pytest.approx(3.0) and pr[1][0] - pr[0][0] == pytest.approx(w)
    licons = _area(cv, "licon")
    assert licons and all(abs((b[1][1] - b[0][1]) - LAY.res_licon_l) < 1e-6 for b in licons)
    assert set(ports) >= {"top", "bot"}


def test_via_stack_pads_meet_minimum_area():
    cv = Canvas(LAY, "v")
    pads = dv.via_stack(cv, 0, 0, "li", "met3")
    for m, (x0, y0, x1, y1) in pads.items():
        assert (x1 - x0) * (y1 - y0) >= dv._min_area(LAY, m) - 1e-9, m


def test_no_layer_number_outside_the_kit_module():
    for path in list((ROOT / "cotile" / "layout").glob("*.py")) + [ROOT / "cotile" / "blocks" / "rref_layout.py"]:
        text = path.read_text()
        assert not re.search(r"layer\s*=\s*\d", text), path
        assert not re.search(r"\(\s*(6[4-9]|7\d|8\d|9\d|235)\s*,\s*\d+\s*\)", text), path


def test_left_edge_never_puts_overlapping_nets_on_one_track():
    spans = {"a": (0, 5), "b": (6, 9), "c": (1, 7), "d": (8, 12), "e": (4.5, 4.6)}
    t = route.left_edge(spans)
    for n in spans:
        for m in spans:
            if n < m and t[n] == t[m]:
                assert spans[n][1] < spans[m][0] or spans[m][1] < spans[n][0]


def _netlist():
    """The signed-off netlist from the hand design (no simulation needed)."""
    unit = dict(neg_fraction=0.065, r_neg_sq=KIT.res_neg.r_sq, r_pos_sq=KIT.res_pos.r_sq, tc_unit_ppm=0.0)
    d = design.size(KIT, unit)
    return netlist.render_all(KIT, d)


def test_interdigitation_spreads_every_segment_over_the_array():
    net = rref_layout.read_rref(KIT, _netlist())
    order = rref_layout.interdigitate(net.units)
    assert sorted(u[0] for u in order) == sorted(u[0] for u in net.units)
    n = len(order)
    groups = {}
    for i, u in enumerate(order):
        groups.setdefault(re.match(r"X(fix|b\d+)", u[0]).group(1), []).append(i)
    for g, idx in groups.items():
        if len(idx) >= 2:
            centroid = sum(idx) / len(idx)
            assert abs(centroid - (n - 1) / 2) < 0.1 * n, (g, centroid)
            assert max(idx) - min(idx) > 0.4 * n, g


# ------------------------------------------------------------------ drawn devices, extracted
def test_drawn_devices_extract_with_their_sizes_and_pass_both_decks():
    out = BUILD / "devices"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = Canvas(LAY, "devices")
    parts = [("mn", lambda c: dv.mos(c, "n", 1.0, 0.5, nf=2)), ("mp", lambda c: dv.mos(c, "p", 2.0, 1.0)),
             ("rx", lambda c: dv.res_poly(c, "xhigh", 0.35, 0.71)), ("rh", lambda c: dv.res_poly(c, "high", 0.69, 5.0)),
             ("cm", lambda c: dv.mim(c, 4.0, 5.0)),
             # two devices on one diffusion, each gate its own head contact (comparator cell)
             ("ms", lambda c: dv.mos(c, "p", 1.34, 5.0, nf=2, split_gates=True))]
    for k, (name, draw) in enumerate(parts):
        c = Canvas(LAY, name)
        draw(c)
        lib.add(c.cell)
        top.place(c, 12.0 * k, 0.0)
    lib.add(top.cell)
    gds = out / "devices.gds"
    lib.write_gds(str(gds))
    sp = magic.extract(KIT, gds, "devices", out / "ext").read_text()
    assert re.search(r"sky130_fd_pr__nfet_01v8 .*w=1 l=0.5", sp)
    assert len(re.findall(r"sky130_fd_pr__nfet_01v8 ", sp)) == 2          # two fingers
    assert re.search(r"sky130_fd_pr__pfet_01v8 .*w=2 l=1\b", sp)
    split = re.findall(r"^\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__pfet_01v8 .*w=1.34 l=5\b", sp, re.M)
    assert len(split) == 2 and split[0][1] != split[1][1], split     # two gates, not joined
    assert {split[0][0], split[0][2]} & {split[1][0], split[1][2]}     # one shared column
    assert re.search(r"sky130_fd_pr__res_xhigh_po_0p35 l=0.71\b", sp)
    assert re.search(r"sky130_fd_pr__res_high_po_0p69 l=5\b", sp)
    assert re.search(r"sky130_fd_pr__cap_mim_m3_1 l=5 w=4|sky130_fd_pr__cap_mim_m3_1 l=4 w=5", sp)
    m = magic.drc(KIT, gds, "devices", out / "drc")
    assert m.clean, m.by_rule
    k = klayout.drc(KIT, gds, "devices", out / "drc")
    assert k.clean, k.by_rule


# ------------------------------------------------------------------ rref and the whole oscillator
@pytest.fixture(scope="module")
def signoff_build():
    b = BUILD / "blocks"
    shutil.rmtree(b, ignore_errors=True)
    drawn = flow.layout("sky130", b, netlist_text=_netlist())
    assert drawn["osc"].area_um2 <= 0.06e6, "the brief's area limit"
    return b


def test_drc_clean_on_both_decks(signoff_build):
    assert flow.drc("sky130", signoff_build)


def test_layout_rules_clean(signoff_build):
    for block in flow.BLOCKS:
        assert rules.check(KIT, signoff_build / "layout" / f"{block}.gds", block) == []


def test_lvs_clean(signoff_build):
    assert flow.lvs("sky130", signoff_build)


def test_comparator_chain_wiring_within_the_hand_budget(signoff_build):
    """Each slow node of the comparator chain (OTA x1/x2, its output, the starved-inverter
    outputs) carries at most the wiring budget of spec/signoff.toml row chain_wiring (13 fF, the
    hand analysis's design.C_WIRE_LAYOUT; the first tier floor plan, 13-31 fF on them, failed
    this).  PEX of osc: about 20 s."""
    assert flow.pex("sky130", signoff_build, blocks=("osc",))
    per = flow.net_caps(flow.read_caps(signoff_build / "signoff" / "pex" / "osc" / "osc_pex.spice"))
    ok, c = flow.chain_wiring_check(per)
    assert all(v > 1.0 for v in c.values()), c                      # the nets are there, extracted
    assert ok, c


def test_lvs_fails_on_a_device_size_mismatch(signoff_build):
    """netgen says 'match uniquely' with property errors: our verdict must still fail."""
    rref_build = signoff_build
    sp = rref_build / "signoff" / "lvs" / "rref" / "rref.spice"
    if not sp.exists():
        flow.lvs("sky130", rref_build, blocks=("rref",))
    sch = (rref_build / "layout" / "rref_schematic.spice").read_text()
    bad = re.sub(r"(nfet_01v8 W=)([0-9.]+)", lambda m: m.group(1) + str(2 * float(m.group(2))), sch)
    assert bad != sch
    p = rref_build / "prop" / "s.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(bad)
    r = netgen.lvs(KIT, sp, "rref", p, "rref", rref_build / "prop")
    assert r.property_errors and not r.clean


# ------------------------------------------------------------------ LVS at the setup's tolerance
# Case c-lvs-damage (tests/fixtures/c-lvs-damage/README.md): one damage at a time to a copy of the
# osc LVS reference, against the unchanged drawn and extracted layout; the project's verdict
# (netgen.LvsResult.clean) alone must fail each, and pass the control inside the tolerance.
# The kit's netgen setup (sky130A_setup.tcl) holds MOSFET and poly-resistor W and L to
# `tolerance {l 0.01} {w 0.01}`: PAST is 1.5 x that tolerance, INSIDE half of it.  Every size
# is the one found in the reference the flow generated in this run, times the factor.
SETUP_TOLERANCE = 0.01
PAST, INSIDE = 1.5 * SETUP_TOLERANCE, 0.5 * SETUP_TOLERANCE


def _xhigh_strip(text):
    """The instance name of ladder_unit's negative-TC (xhigh_po) strip in the reference."""
    from cotile import fault_patches as fp
    unit = fp.subckt(text, "ladder_unit").group(0)
    (name,) = [ln.split()[0] for ln in unit.splitlines() if KIT.res_neg.device in ln.split()]
    return name


# (id, damage, how the verdict must fail: 'size', 'ports', or None = must stay clean).  A size
# damage is (subckt, instance or a function of the text naming it, parameter, relative change);
# a port damage (subckt, port, port).
OSC_LVS_DAMAGES = [
    ("ota_m1_w_past", ("ota", "Xm1", "w", +PAST), "size"),
    ("ota_m1_w_inside", ("ota", "Xm1", "w", +INSIDE), None),
    # the other side of the tolerance (not in the case's table): W 1.5 % and 0.5 % smaller
    ("ota_m1_w_minus_past", ("ota", "Xm1", "w", -PAST), "size"),
    ("ota_m1_w_minus_inside", ("ota", "Xm1", "w", -INSIDE), None),
    ("sel0_l_past", ("rref", "Xsel0_0", "l", +PAST), "size"),
    ("xhigh_strip_l_past", ("ladder_unit", _xhigh_strip, "l", +PAST), "size"),
    ("rref_code0_code1_swapped", ("rref", "code0", "code1"), "ports"),
    ("ota_inm_inp_swapped", ("ota", "inm", "inp"), "ports"),
    # beyond the case: the top cell's own line (netgen matches top pins by name; the verdict
    # compares the .subckt lines' order)
    ("osc_en_out_swapped", ("osc", "en", "out"), "ports"),
]


def damage(text: str, what: tuple) -> str:
    """The LVS reference text with one damage (OSC_LVS_DAMAGES' form) applied."""
    from cotile import fault_patches as fp
    if len(what) == 3:
        return fp.swap_ports(text, *what)
    sub, inst, key, rel = what
    return fp.scale_device(text, sub, inst(text) if callable(inst) else inst, key, 1 + rel)


@pytest.fixture(scope="module")
def osc_extracted(signoff_build):
    """The osc layout's extraction that test_lvs_clean made (made here if it is missing)."""
    sp = signoff_build / "signoff" / "lvs" / "osc" / "osc.spice"
    if not sp.exists():
        flow.lvs("sky130", signoff_build, blocks=("osc",))
    return sp


@pytest.mark.parametrize("case", OSC_LVS_DAMAGES, ids=[c[0] for c in OSC_LVS_DAMAGES])
def test_lvs_verdict_at_the_setup_tolerance_and_on_swapped_ports(signoff_build, osc_extracted, case):
    from cotile import fault_patches as fp
    name, what, fails = case
    ref = (signoff_build / "layout" / "osc_schematic.spice").read_text()
    bad = damage(ref, what)
    changed = [(a, b) for a, b in zip(ref.splitlines(), bad.splitlines()) if a != b]
    assert len(bad.splitlines()) == len(ref.splitlines()) and len(changed) == 1, changed
    if len(what) == 4:                          # the new size is the reference's times (1 + change)
        (old, new), = changed
        assert fp.param(new, what[2]) == pytest.approx(fp.param(old, what[2]) * (1 + what[3]), rel=1e-5)
    out = signoff_build / "lvs_damage" / name
    out.mkdir(parents=True, exist_ok=True)
    sch = out / "osc_schematic.spice"
    sch.write_text(f"* {fp.BANNER}: LVS damage {name} of case c-lvs-damage on a copy of the osc LVS reference\n" + bad)
    r = netgen.lvs(KIT, osc_extracted, "osc", sch, "osc", out)
    if fails is None:
        assert r.clean, f"{name}: inside the setup's tolerance, yet {r.summary} ({r.report})"
    else:
        assert not r.clean, f"{name}: LVS passed a damaged reference ({r.summary}, {r.report})"
        if fails == "size":
            assert r.property_errors, r.summary
        else:
            assert not r.match or r.pin_errors, r.summary


def test_lvs_port_order_check_on_planted_texts():
    """The verdict's own top-level check (netgen.port_order_problem): same order passes, in any
    case and across continuation lines; a swapped pair, a missing port, a missing or doubled
    .subckt line fail."""
    sch = ".subckt blk a b c\nX1 a b c dev\n.ends blk\n"
    assert netgen.port_order_problem(".SUBCKT blk a\n+ b c\n.ends\n", "blk", sch, "blk") == ""
    assert netgen.port_order_problem(".subckt blk A B C\n", "blk", sch, "blk") == ""
    for lay in (".subckt blk b a c\n", ".subckt blk a c b\n", ".subckt blk a b\n", ".subckt blk a b c d\n",
                ".subckt blkx a b c\n", ".subckt blk a b c\n.subckt blk a b c\n", ""):
        assert netgen.port_order_problem(lay, "blk", sch, "blk"), lay
        assert netgen.port_order_problem(sch, "blk", lay, "blk"), lay


def test_planted_layout_faults_are_caught(signoff_build, capsys):
    ok = faults.run_all("sky130", signoff_build)
    out = capsys.readouterr().out
    assert ok, out
    for f in ("short_segment", "no_guard_ring", "poly_spacing", "msb_unit_half"):
        assert f"fault {f}: CAUGHT" in out


def test_sg13g2_is_refused_with_one_line():
    assert flow.main(["drc", "--kit", "sg13g2"]) == 2


# ------------------------------------------------------------------ hand-over views
def test_lef_has_the_block_size_and_every_pin(signoff_build):
    from cotile.blocks import osc_views
    lef = osc_views.write_lef(KIT, signoff_build / "layout" / "osc.gds", "osc", signoff_build / "views" / "osc.lef")
    text = lef.read_text()
    w, h = map(float, re.search(r"SIZE ([0-9.]+) BY ([0-9.]+)", text).groups())
    assert w * h <= 0.06e6
    for pin in ["vdd", "vss", "en", "out"] + [f"code{b}" for b in range(8)]:
        m = re.search(rf"PIN {pin}\n.*?RECT ([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+)", text, re.S)
        assert m, pin
        x0, y0, x1, y1 = map(float, m.groups())
        assert 0 <= x0 < x1 <= w and 0 <= y0 < y1 <= h, pin


@pytest.mark.parametrize("code", [64, 192])
def test_verilog_model_runs_at_the_calibrated_period_with_a_glitch_free_enable(code, tmp_path):
    import subprocess
    from cotile.blocks import osc_views
    ds = ROOT / "datasheets" / "sky130" / "datasheet.md"
    cal = osc_views.calibration(ds)
    v = osc_views.write_verilog(KIT, ds, tmp_path / "osc.v")
    sim = tmp_path / "sim"
    subprocess.run(["iverilog", "-g2012", f"-DCODE=8'd{code}", "-o", str(sim), str(v),
                    str(ROOT / "tests" / "cases" / "osc_tb.v")], check=True)
    out = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True, timeout=60).stdout
    res = dict(re.findall(r"RESULT (\S+) (\S+)", out))
    t_us = cal["t_lo_us"] if code == cal["n_lo"] else cal["t_hi_us"]
    assert float(res["f_hz"]) == pytest.approx(1e6 / t_us, rel=1e-4)
    assert int(res["out_after_disable"]) == 0
    assert float(res["shortest_half_ns"]) == pytest.approx(t_us * 1e3 / 2, rel=1e-4)


# ------------------------------------------------------------------ stated sizes against the drawn product
# Issue 33: the post-layout page and docs/layout.md stated an older layout's size.  The sizes
# they state are held to the osc drawn from the product's netlist (a draw only, a few CPU-s).
DOC_OSC_LINE = re.compile(r"^- \*\*osc\*\*: (\d+\.\d) x (\d+\.\d) um", re.M)


def _product_netlist() -> str:
    """The product's signed-off netlist, build/sky130/netlist/osc.sp: in `make test`
    tests/test_benches.py has compiled it; run alone, this compiles it (about a CPU-minute)."""
    p = ROOT / "build" / "sky130" / "netlist" / "osc.sp"
    if not p.is_file():
        from cotile import flow as compile_flow
        compile_flow.compile_kit("sky130")
    return p.read_text()


@pytest.fixture(scope="module")
def product_osc():
    b = BUILD / "product"
    shutil.rmtree(b, ignore_errors=True)
    flow.layout("sky130", b, netlist_text=_product_netlist(), blocks=("osc",))
    return json.loads(flow.record_path(b).read_text())


def test_postlayout_page_states_the_drawn_layout(product_osc):
    page = (ROOT / "datasheets" / "sky130" / "postlayout.md").read_text()
    stated = postlayout_osc.stated_layout(page)
    assert postlayout_osc.states_drawn_layout(stated, product_osc), (
        f"datasheets/sky130/postlayout.md states {stated}, the product draws {product_osc['bbox']} "
        f"({product_osc['area_um2'] / 1e6:.4f} mm^2): rerun `make postlayout KIT=sky130` (long) and commit its page")


def test_layout_doc_states_the_drawn_osc(product_osc):
    m = DOC_OSC_LINE.search((ROOT / "docs" / "layout.md").read_text())
    assert m, "docs/layout.md has no '- **osc**: W x H um' line"
    assert postlayout_osc.states_drawn_layout(tuple(float(g) for g in m.groups()), product_osc), m.group(0)


def test_a_stated_size_of_another_layout_is_caught():
    """The comparison itself, on planted pages: the old layout's line (issue 33), a line one digit
    off in each figure, and a page without the line all fail; the drawn size passes."""
    rec = dict(bbox=[-1.93, -3.575, 295.885, 188.115], area_um2=297.815 * 191.69)
    line = "Layout: {} x {} um = {} mm^2 (limit 0.06 mm^2)."
    ok = postlayout_osc.stated_layout(line.format("297.8", "191.7", "0.0571"))
    assert postlayout_osc.states_drawn_layout(ok, rec)
    for w, h, a in (("274.8", "200.7", "0.0551"), ("297.9", "191.7", "0.0571"), ("297.8", "191.6", "0.0571"),
                    ("297.8", "191.7", "0.0570")):
        assert not postlayout_osc.states_drawn_layout(postlayout_osc.stated_layout(line.format(w, h, a)), rec), (w, h, a)
    assert postlayout_osc.stated_layout("Layout: about 0.06 mm^2") is None
    assert not postlayout_osc.states_drawn_layout(None, rec)
