"""Planted layout faults: deliberate test bugs.  Each one edits a scratch copy of the drawn
layout under build/<kit>/faults/<fault>/ (never the product's; the drawers have no fault
switch) and runs the check that must catch it; a fault that passes its check makes the run
fail, and an edit that finds nothing to edit raises PatchError (cotile/fault_patches.py).
A fault is caught only if its check flags the copy and passes the fault-free rref (run under
build/<kit>/faults/reference/); a check that cannot decide on either catches nothing.

    short_segment   met4 bar + via3s shorting the two ends of ladder bit 3  -> LVS
    no_guard_ring   the resistor array's P+ tap ring (tap, licon, psdm) removed -> rule script
    poly_spacing    a poly bar 0.10 um from a switch's gate head (poly.2: 0.21) -> DRC (both decks)
    msb_unit_half   unit 0 of bit 7 at half length (both strips): rref drawn from a copy of the
                    netlist patched by fault_patches.MSB_UNIT_HALF, extracted with parasitic C
                    -> R_REF(N) on the extracted view is not monotonic (127 -> 128).  The
                    calibrated-error half of this fault needs the oscillator transients (make
                    postlayout).
    open_rwl        (the store, plant_open_rwl; run by cotile/signoff/store.py) one cell of a
                    drawn array copy without the via stack from its read access gate to the
                    rwl track -> LVS, and the pattern test on the extraction
"""
from __future__ import annotations

import json
import shutil
import time
from pathlib import Path

import gdstk

from .. import fault_patches
from ..fault_patches import PatchError
from . import flow, klayout, magic, netgen, postlayout, rules

SEGMENT_BIT = 3          # short across this ladder bit's segment: seg_top(3) = n4 to s3_end


def _scratch(kit_name: str, name: str, build: Path) -> Path:
    src = build / "layout"
    dst = build / "faults" / name
    if dst.exists():
        shutil.rmtree(dst)
    (dst / "layout").mkdir(parents=True)
    for f in ("rref.gds", "rref.json", "rref_schematic.spice"):
        shutil.copy(src / f, dst / "layout" / f)
    return dst


def _edit(gds: Path, top: str, fn):
    lib = gdstk.read_gds(str(gds))
    cell = next(c for c in lib.top_level() if c.name == top)
    fn(cell)
    lib.write_gds(str(gds))


def plant_short(kit, scratch: Path):
    lay = kit.layout
    meta = json.loads((scratch / "layout" / "rref.json").read_text())
    tr = meta["tracks_at"]
    a, b = f"n{7 - SEGMENT_BIT}", f"s{SEGMENT_BIT}_end"
    (ya, a0, a1), (yb, b0, b1) = tr[a], tr[b]
    x = round((max(a0, b0) + min(a1, b1)) / 2 / 0.005) * 0.005
    l3, d3 = lay.layer("via3")
    l4, d4 = lay.layer("met4")
    lm3, dm3 = lay.layer("met3")

    def fn(cell):
        for y in (ya, yb):
            cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=l3, datatype=d3))
            cell.add(gdstk.rectangle((x - 0.16, y - 0.19), (x + 0.16, y + 0.19), layer=lm3, datatype=dm3))
        cell.add(gdstk.rectangle((x - 0.2, min(ya, yb) - 0.2), (x + 0.2, max(ya, yb) + 0.2), layer=l4, datatype=d4))
    _edit(scratch / "layout" / "rref.gds", "rref", fn)
    return f"met4 short between {a} and {b} (ladder bit {SEGMENT_BIT}) at x={x:.2f}"


def plant_no_ring(kit, scratch: Path):
    lay = kit.layout
    meta = json.loads((scratch / "layout" / "rref.json").read_text())
    X0, Y0, X1, Y1 = meta["ring"]["outer"]
    x0, y0, x1, y1 = meta["ring"]["inner"]
    kill = {lay.layer(n) for n in ("tap", "licon", "psdm")}
    removed = []

    def fn(cell):
        for p in list(cell.polygons):
            if (p.layer, p.datatype) not in kill:
                continue
            (px0, py0), (px1, py1) = p.bounding_box()
            in_outer = px0 >= X0 - 0.2 and py0 >= Y0 - 0.2 and px1 <= X1 + 0.2 and py1 <= Y1 + 0.2
            in_inner = px0 >= x0 + 0.2 and py0 >= y0 + 0.2 and px1 <= x1 - 0.2 and py1 <= y1 - 0.2
            if in_outer and not in_inner:
                cell.remove(p)
                removed.append(p)
    _edit(scratch / "layout" / "rref.gds", "rref", fn)
    return f"guard ring removed ({len(removed)} tap/licon/psdm shapes)"


def plant_poly_spacing(kit, scratch: Path):
    lay = kit.layout
    lp, dp = lay.layer("poly")
    lc, dc = lay.layer("licon")
    info = {}

    def fn(cell):
        # the right-most gate head of the switches: the poly box that holds a poly licon
        licons = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (lc, dc)]
        heads = []
        for p in cell.polygons:
            if (p.layer, p.datatype) != (lp, dp):
                continue
            (a0, b0), (a1, b1) = p.bounding_box()
            if b1 - b0 < 1.0 and any(l0[0] >= a0 and l1[0] <= a1 and l0[1] >= b0 and l1[1] <= b1
                                     for l0, l1 in licons):
                heads.append(((a0, b0), (a1, b1)))
        (a0, b0), (a1, b1) = max(heads, key=lambda h: h[1][0])
        gap = lay.poly_space - 0.11                           # 0.10 um: cut below poly.2 (0.21)
        cell.add(gdstk.rectangle((a1 + gap, b0), (a1 + gap + lay.poly_width, b1), layer=lp, datatype=dp))
        info["at"] = (a1 + gap, b0)
    _edit(scratch / "layout" / "rref.gds", "rref", fn)
    return f"poly bar {kit.layout.poly_space - 0.11:.2f} um from a switch gate head at {info['at'][0]:.2f}, {info['at'][1]:.2f}"


def guard_ring_caught(problems: list[str]) -> bool:
    """The removed guard ring is caught by the rule script's guard-ring rule itself, not by any
    other violation it happens to report."""
    return any(p.startswith("guard ring:") for p in problems)


def run_all(kit_name: str, build: Path | None = None, only: tuple = ()) -> bool:
    """Plant every layout fault in its scratch copy and run its check; True only when every
    fault that has a check was caught."""
    kit = flow.require_kit(kit_name)
    build = build or flow.build_dir(kit_name)
    if not (build / "layout" / "rref.gds").exists():
        flow.layout(kit_name, build, blocks=("rref",))
    results = {}
    t0 = time.time()
    ref = build / "faults" / "reference"          # the fault-free rref, each check run on it too
    gds = build / "layout" / "rref.gds"

    def lvs_flags(s: Path, layout: Path):
        r = netgen.lvs(kit, magic.extract(kit, layout, "rref", s / "lvs"), "rref",
                       build / "layout" / "rref_schematic.spice", "rref", s / "lvs")
        return not r.clean, f"LVS: {r.summary}"

    def ring_flags(s: Path, layout: Path):
        probs = rules.check(kit, layout, "rref")
        return guard_ring_caught(probs), f"rule script: {len(probs)} violations" + (f" ({probs[0]})" if probs else "")

    def drc_flags(s: Path, layout: Path):
        m = magic.drc(kit, layout, "rref", s / "drc")
        k = klayout.drc(kit, layout, "rref", s / "drc")
        # flagged only if both decks name the poly spacing rule (poly.2), not just any error
        return (any("poly.2" in r for r in m.by_rule) and any("poly.2" in r for r in k.by_rule),
                f"DRC magic {m.count} ({', '.join(m.by_rule)}), klayout {k.count} ({', '.join(k.by_rule)})")

    def mono_flags(s: Path, pex: Path, schematic: Path):
        mono, table = postlayout.run(kit, flow.build_dir(kit_name), pex, schematic, s / "pex")
        step = [l for l in table.splitlines() if "monotonic" in l]
        return not mono, f"extracted R_REF(N): {step[0].strip() if step else table}"

    def judged(name, what, fault, clean):
        """Caught only if the check flags the fault's copy and passes the fault-free rref; a check
        that cannot decide on either (a tool stopped, a report without a verdict) catches nothing."""
        try:
            plant = what()
            flagged, how = fault()
            flagged_ref, how_ref = clean()
        except RuntimeError as e:
            results[name] = (False, f"check could not decide: {e}")
            return
        results[name] = (flagged and not flagged_ref, f"{plant}; {how}; fault-free rref: {how_ref}"
                         + ("" if not flagged_ref else " (the fault-free rref fails it too: not a catch)"))

    if not only or "short_segment" in only:
        s = _scratch(kit_name, "short_segment", build)
        judged("short_segment", lambda: plant_short(kit, s), lambda: lvs_flags(s, s / "layout" / "rref.gds"),
               lambda: lvs_flags(ref, gds))
    if not only or "no_guard_ring" in only:
        s = _scratch(kit_name, "no_guard_ring", build)
        judged("no_guard_ring", lambda: plant_no_ring(kit, s), lambda: ring_flags(s, s / "layout" / "rref.gds"),
               lambda: ring_flags(ref, gds))
    if not only or "poly_spacing" in only:
        s = _scratch(kit_name, "poly_spacing", build)
        judged("poly_spacing", lambda: plant_poly_spacing(kit, s), lambda: drc_flags(s, s / "layout" / "rref.gds"),
               lambda: drc_flags(ref, gds))
    if not only or "msb_unit_half" in only:
        s = build / "faults" / "msb_unit_half"
        text = fault_patches.MSB_UNIT_HALF.apply((build / "layout" / "source.sp").read_text())

        def half():
            faulty = make_half_unit_layout(kit_name, text, build)
            (s / "faulty.sp").write_text(text)
            return mono_flags(s, faulty, s / "faulty.sp")

        def whole():
            return mono_flags(ref, magic.extract(kit, gds, "rref", ref / "pex", parasitics=True),
                              build / "layout" / "source.sp")
        judged("msb_unit_half", lambda: "MSB unit (Xb7u0) drawn at half length (calibrated-error part not run)",
               half, whole)
    ok = True
    for name, (caught, text) in results.items():
        ok &= caught
        flow.say(f"[{kit.name}] fault {name}: {'CAUGHT' if caught else 'MISSED'} -- {text}")
    flow.say(f"[{kit.name}] layout faults: {sum(c for c, _ in results.values())}/{len(results)} caught "
             f"({time.time() - t0:.0f} s)")
    return ok


def make_half_unit_layout(kit_name: str, faulty_netlist_text: str, build: Path) -> Path:
    """The layout half of msb_unit_half: rref drawn from the patched netlist copy (unit 0 of
    bit 7 as ladder_unit_half) under build/.../faults/, extracted with parasitics; returns
    the extracted netlist for a post-layout bench."""
    if not fault_patches.is_patched(faulty_netlist_text, "msb_unit_half"):
        raise PatchError("msb_unit_half: draw from the netlist copy patched by fault_patches.MSB_UNIT_HALF")
    scratch = build / "faults" / "msb_unit_half"
    drawn = flow.layout(kit_name, scratch, netlist_text=faulty_netlist_text, blocks=("rref",))["rref"]
    kit = flow.require_kit(kit_name)
    return magic.extract(kit, drawn.gds, "rref", scratch / "pex", parasitics=True)


def plant_open_rwl(kit, gds: Path, netlist_text: str, array: str, row: int, bit: int) -> str:
    """DELIBERATE TEST BUG (layout): the read wordline open in one cell of a drawn copy of the
    store.  In `gds` (a copy; it is rewritten), the reference to sram8t at (row, bit) of cell
    `array` points to sram8t_open_rwl, a copy of sram8t without the via stack that joins its
    read access gate's met1 head to the rwl track on met3: the shapes dv.via_stack draws there
    (found by drawing that stack alone at the spot sram_layout.draw_cell puts it), each of which
    must be in the cell once.  The gate floats; LVS and the pattern test on the extraction must
    catch it.  Rows and columns are the references' distinct y and x, ascending."""
    from ..blocks import sram_layout as sl
    from ..layout import Canvas
    from ..layout import devices as dv
    drawn = sl.draw_cell(kit, netlist_text)
    probe = Canvas(kit.layout, "_via_stack")
    dv.via_stack(probe, drawn.devices["rd_acc"]["gx"], drawn.wordlines["rwl"], "met1", "met3")
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if "sram8t" not in cells or array not in cells or "sram8t_open_rwl" in cells:
        raise PatchError(f"open_rwl: {gds} must hold sram8t and {array}, and no sram8t_open_rwl yet")
    bad = cells["sram8t"].copy("sram8t_open_rwl")

    def same(p, q):
        return (p.layer, p.datatype) == (q.layer, q.datatype) and \
            all(abs(a - b) < 1e-6 for a, b in zip(p.bounding_box()[0] + p.bounding_box()[1],
                                                   q.bounding_box()[0] + q.bounding_box()[1]))
    for shape in probe.cell.polygons:
        hits = [p for p in bad.polygons if same(p, shape)]
        if len(hits) != 1:
            raise PatchError(f"open_rwl: the via stack's shape on {shape.layer}/{shape.datatype} "
                             f"found {len(hits)} times in sram8t (expected once)")
        bad.remove(hits[0])
    refs = [r for r in cells[array].references if getattr(r.cell, "name", r.cell) == "sram8t"]
    ys = sorted({round(r.origin[1], 4) for r in refs})
    xs = sorted({round(r.origin[0], 4) for r in refs})
    if len(refs) != len(ys) * len(xs) or not (0 <= row < len(ys) and 0 <= bit < len(xs)):
        raise PatchError(f"open_rwl: cell ({row}, {bit}) is not in the {len(ys)} x {len(xs)} grid of {array}")
    (ref,) = [r for r in refs if round(r.origin[1], 4) == ys[row] and round(r.origin[0], 4) == xs[bit]]
    ref.cell = bad
    lib.add(bad)
    lib.write_gds(str(gds))
    return f"cell ({row}, {bit}) of {array}: sram8t_open_rwl, {len(probe.cell.polygons)} via-stack shapes removed"
