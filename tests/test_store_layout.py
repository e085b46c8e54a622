"""Layout of the 8T trim store (issue 5 item 4), sky130: the cell, the trimmed 4 x 8 array and
the 4 x 8 store with its periphery through Magic drc(full), the kit's KLayout deck and netgen
LVS; the verdict failing on a size mismatch and on the planted layout fault (read wordline
open in one cell); sizes read from the netlist, not typed.  Everything under
build/test_store_layout/.  The full 16 x 16 sign-off and the pattern test on the extracted
view run in `make store-layout KIT=sky130` (not here: minutes of transients)."""
import re
import shutil
from pathlib import Path

import pytest

from cotile.analysis import sram
from cotile.blocks import sram_layout as sl
from cotile.blocks.sram_array import render_store
from cotile.kits import get_kit
from cotile.signoff import magic, netgen
from cotile.signoff import store as ss

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "test_store_layout"
KIT = get_kit("sky130")


@pytest.fixture(scope="module")
def build():
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    return BUILD


@pytest.fixture(scope="module")
def cell(build):
    return ss.signoff_block("sky130", "cell", build=build)


def test_cell_drc_and_lvs_clean(cell):
    assert cell.magic_drc == 0, cell.magic_by_rule
    assert cell.klayout_drc == 0, cell.klayout_by_rule
    assert cell.lvs_clean, cell.lvs


def test_cell_devices_extract_at_the_netlist_sizes(cell):
    sp = (cell.gds.parent / "lvs" / "sram8t.spice").read_text()
    sizes = re.findall(r"sky130_fd_pr__[np]fet_01v8 .*w=([0-9.]+) l=([0-9.]+)", sp)
    want = sl.devices_of(sl.subckts(sl.store_netlist(KIT, 4, 8))["sram8t"])
    assert len(sizes) == len(want) == 8
    assert sorted((float(w), float(l)) for w, l in sizes) == sorted((d.w, d.l) for d in want.values())


def test_cell_follows_the_sizing_code_not_typed_sizes(build):
    """Drawn from a netlist with another candidate (L = 0.3 um): the extracted lengths follow."""
    c = sram.candidate("L0p3", KIT.lmin, KIT.wmin)
    text = render_store(KIT, c, 4, 8)
    out = build / "cell_L0p3"
    sl.write_cell_gds(KIT, text, out / "sram8t.gds")
    sp = magic.extract(KIT, out / "sram8t.gds", "sram8t", out).read_text()
    ls = re.findall(r"sky130_fd_pr__[np]fet_01v8 .* l=([0-9.]+)", sp)
    assert len(ls) == 8 and all(float(l) == pytest.approx(0.3) for l in ls)


def test_lvs_fails_on_a_size_mismatch(cell):
    """netgen prints 'match uniquely' with property errors: the verdict must still fail."""
    sch = (cell.gds.parent / "sram8t_schematic.spice").read_text()
    bad = re.sub(r"(Xpu_q \S+ \S+ \S+ \S+ \S+ W=)([0-9.]+)", lambda m: m.group(1) + str(2 * float(m.group(2))), sch)
    assert bad != sch
    p = cell.gds.parent / "prop" / "bad.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(bad)
    r = netgen.lvs(KIT, cell.gds.parent / "lvs" / "sram8t.spice", "sram8t", p, "sram8t", p.parent)
    assert r.property_errors and not r.clean


# LVS at the setup's tolerance and with swapped ports on the 8T cell (issue 35, the store's half
# of case c-lvs-damage): the kit's netgen setup holds MOSFET W and L to 1 %; each size is the one
# in the reference this run drew, times 1.015 (past) or 1.005 (inside, must stay clean).  A swap
# in the cell's own .subckt line is caught by the verdict's top-level port order check (netgen
# matches top-level pins by name); a swap in the sram8t line of the array's reference, where
# every cell is a positional instance, by netgen itself.
CELL_LVS_DAMAGES = [
    ("pu_q_w_past", lambda t, fp: fp.scale_device(t, "sram8t", "Xpu_q", "w", 1.015), "size"),
    ("rd_acc_l_past", lambda t, fp: fp.scale_device(t, "sram8t", "Xrd_acc", "l", 1.015), "size"),
    ("pu_q_w_inside", lambda t, fp: fp.scale_device(t, "sram8t", "Xpu_q", "w", 1.005), None),
    ("wwl_rwl_swapped", lambda t, fp: fp.swap_ports(t, "sram8t", "wwl", "rwl"), "ports"),
]


@pytest.mark.parametrize("case", CELL_LVS_DAMAGES, ids=[c[0] for c in CELL_LVS_DAMAGES])
def test_cell_lvs_verdict_at_the_setup_tolerance_and_on_swapped_ports(cell, case):
    from cotile import fault_patches as fp
    name, edit, fails = case
    ref = (cell.gds.parent / "sram8t_schematic.spice").read_text()
    bad = edit(ref, fp)
    assert sum(a != b for a, b in zip(ref.splitlines(), bad.splitlines())) == 1
    p = cell.gds.parent / "damage" / name / "sram8t.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(bad)
    r = netgen.lvs(KIT, cell.gds.parent / "lvs" / "sram8t.spice", "sram8t", p, "sram8t", p.parent)
    if fails is None:
        assert r.clean, r.summary
    else:
        assert not r.clean, f"{name}: LVS passed a damaged reference ({r.summary})"
        assert r.property_errors if fails == "size" else r.pin_errors, r.summary


def test_trimmed_array_drc_and_lvs_clean(build):
    r = ss.signoff_block("sky130", "array", *ss.TRIM, build=build)
    assert r.clean, r.as_dict()


def test_trimmed_store_with_periphery_drc_and_lvs_clean(build):
    r = ss.signoff_block("sky130", "store", *ss.TRIM, build=build)
    assert r.magic_drc == 0 and r.klayout_drc == 0, (r.magic_by_rule, r.klayout_by_rule)
    assert r.lvs_clean, r.lvs
    rep = (r.gds.parent / "lvs" / "lvs_report.txt").read_text()
    # our own cells are compared as circuits (no black box), the kit cells against the kit netlist
    for c in ("sram8t", "sram_array_4x8", "sky130_fd_sc_hd__dfrbp_1", "sky130_fd_sc_hd__dlxtp_1"):
        assert re.search(rf"Circuit 1: {c}\s+\|Circuit 2: {c}", rep), c
    assert "sram8t are black boxes" not in rep


def test_array_lvs_fails_on_swapped_cell_ports(build):
    """The sram8t line of the 4x8 array's reference with wwl and rwl swapped: every cell
    instance then puts its write wordline on the read port; netgen must fail the array."""
    from cotile import fault_patches as fp
    top = sl.array_name(*ss.TRIM)
    out = ss.out_dir("sky130", build) / top
    sp = out / "lvs" / f"{top}.spice"
    if not sp.exists():
        ss.signoff_block("sky130", "array", *ss.TRIM, build=build, drc=False)
    ref = (out / f"{top}_schematic.spice").read_text()
    p = out / "damage" / "schematic.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(fp.swap_ports(ref, "sram8t", "wwl", "rwl"))
    r = netgen.lvs(KIT, sp, top, p, top, p.parent)
    assert not r.match and not r.clean, r.summary


def test_layout_fault_is_a_patch_of_a_drawn_copy_and_fails_loudly(build):
    """signoff/faults.plant_open_rwl edits a drawn copy: one of the 32 cell references moves to
    sram8t_open_rwl, which is sram8t less the via stack's shapes; a cell outside the grid or a
    second application raises PatchError."""
    import gdstk
    from cotile.fault_patches import PatchError
    from cotile.signoff import faults
    r, ref = ss.draw(KIT, "array", build / "patch_check", *ss.TRIM)
    faults.plant_open_rwl(KIT, r.gds, ref, r.top, 3, 5)
    cells = {c.name: c for c in gdstk.read_gds(str(r.gds)).cells}
    good, bad = cells["sram8t"], cells["sram8t_open_rwl"]
    key = lambda p: (p.layer, p.datatype, tuple(round(v, 4) for v in p.bounding_box()[0] + p.bounding_box()[1]))
    gone = sorted(set(map(key, good.polygons)) - set(map(key, bad.polygons)))
    assert len(gone) == len(good.polygons) - len(bad.polygons) >= 3, gone      # cuts and pads of one stack
    assert not set(map(key, bad.polygons)) - set(map(key, good.polygons))
    names = [x.cell.name for x in cells[r.top].references]
    assert names.count("sram8t_open_rwl") == 1 and names.count("sram8t") == 31
    with pytest.raises(PatchError):
        faults.plant_open_rwl(KIT, r.gds, ref, r.top, 3, 5)          # already planted
    r, ref = ss.draw(KIT, "array", build / "patch_check", *ss.TRIM)
    with pytest.raises(PatchError):
        faults.plant_open_rwl(KIT, r.gds, ref, r.top, 4, 0)          # no row 4 in a 4-row array


def test_planted_layout_fault_open_read_wordline_is_caught(build):
    caught, verdict = ss.layout_fault("sky130", build)
    assert caught, verdict


def test_sg13g2_store_layout_is_refused_with_one_line(capsys):
    assert ss.main(["--kit", "sg13g2", "--quick"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "sg13g2" in err[0]
