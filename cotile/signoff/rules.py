"""Layout rules the kit's decks do not check, run on the GDS with klayout.db:

1. the resistor array's guard ring is present and closed: one merged P+ tap shape (and one
   met1 shape over it) with a hole that holds every URPM/RPM band of the array;
2. every row of resistor strips (each URPM or RPM band) has a dummy at both ends: the
   outermost strips have the row's own width and length, and both their heads sit on the
   guard ring's met1 (tied to vss, no signal).

`python -m cotile.signoff rules --kit sky130` exits non-zero on any violation.  A file that does
not read, a missing top cell or a layout with no resistor band to hold the rules against is no
verdict (SignoffError), never a violation that a planted fault could count as caught."""
from __future__ import annotations

from pathlib import Path
from statistics import median

import klayout.db as kdb

from .. import spec
from .tools import SignoffError, drawn_top


def clean(problems: list) -> bool:
    """The rule script's verdict: violations within spec/signoff.toml row layout_rules (0)."""
    return len(problems) <= spec.value("signoff", "layout_rules", "max")


def _region(layout, top, lay, name):
    l, d = lay.layer(name)
    idx = layout.find_layer(l, d)
    if idx is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(idx))


def check(kit, gds: Path, top_name: str) -> list[str]:
    lay = kit.layout
    drawn_top(gds, top_name)            # the file reads and holds the cell with geometry
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(top_name)
    if top is None:
        raise SignoffError(f"KLayout finds no cell {top_name} in {gds}")
    dbu = layout.dbu
    bands = (_region(layout, top, lay, "rpm") + _region(layout, top, lay, "urpm")).merged()
    if bands.is_empty():
        raise SignoffError(f"no URPM/RPM band in {top_name} of {gds}: no resistor array to hold the rules against")
    problems = []
    array_box = bands.bbox()

    # ---- 1. guard ring closed around the array
    def closed_ring(region, what, whole_bands):
        """A merged shape with a hole around the array.  whole_bands: the hole must hold all
        of every band (the tap ring); else the shape's hull must hold the array (the met1
        ring, into whose hole the dummies' ties reach)."""
        for poly in region.merged().each():
            if poly.holes() == 0:
                continue
            hull = kdb.Polygon(list(poly.each_point_hull()))
            for h in range(poly.holes()):
                hole = kdb.Region(kdb.Polygon(list(poly.each_point_hole(h))))
                inside = (hole & bands).area() == bands.area() if whole_bands else \
                    hull.bbox().contains(array_box.p1) and hull.bbox().contains(array_box.p2) and not (hole & bands).is_empty()
                if inside:
                    return poly
        problems.append(f"guard ring: no closed {what} ring around the resistor array "
                        f"(array {array_box.width() * dbu:.1f} x {array_box.height() * dbu:.1f} um)")
        return None

    closed_ring(_region(layout, top, lay, "tap"), "P+ tap", True)
    m1 = _region(layout, top, lay, "met1").merged()
    m1_ring = closed_ring(m1, "met1", False)

    # ---- 2. dummies at both ends of every row
    polyres = _region(layout, top, lay, "polyres").merged()
    ring_net = None
    if m1_ring is not None:
        ring_net = kdb.Region(m1_ring)
    for band in bands.each():
        strips = sorted((p.bbox() for p in (polyres & kdb.Region(band)).each()), key=lambda b: b.left)
        if len(strips) < 3:
            problems.append(f"row at y={band.bbox().bottom * dbu:.1f}: {len(strips)} strips, no room for dummies")
            continue
        w_med = median(b.width() for b in strips)
        h_med = median(b.height() for b in strips)
        y = band.bbox().bottom * dbu
        for end, b in (("left", strips[0]), ("right", strips[-1])):
            if b.width() != w_med or b.height() != h_med:
                problems.append(f"row at y={y:.1f}: {end} end strip is {b.width() * dbu:.2f} x {b.height() * dbu:.2f} um, "
                                f"not a dummy of the row's unit {w_med * dbu:.2f} x {h_med * dbu:.2f} um")
                continue
            if ring_net is None:
                problems.append(f"row at y={y:.1f}: {end} dummy cannot be tied: no met1 guard ring")
                continue
            # heads: the poly beyond POLYRES, 1 um in from each end; both must sit on ring met1
            cx = b.center().x
            for hy in (b.top + int(1.0 / dbu), b.bottom - int(1.0 / dbu)):
                probe = kdb.Region(kdb.Box(cx - 1, hy - 1, cx + 1, hy + 1))
                tied = (probe & ring_net).area() > 0
                if not tied:
                    problems.append(f"row at y={y:.1f}: {end} end strip at x={cx * dbu:.2f} um is not a dummy "
                                    f"(its head at y={hy * dbu:.2f} is not on the guard ring's met1)")
    return problems
