"""Layout of the reference resistor `rref` (31 fixed units + the 8-bit ladder, its 16 nfet
selector switches and 8 code inverters), drawn from the signed-off netlist itself so the
layout can only follow the schematic.

Floor plan (y up):

    +-------------------- guard ring (P+ tap, vss) ---------------------+
    | D u u u u ... u u D      row 0: one unit per column, a on top     |
    | ================= routing bus: one met3 track per net ============|====> pins (met3)
    | D u u u u ... u u D      row 1                                    |  switches  inverters
    +-------------------------------------------------------------------+

- Unit column: res_xhigh_po strip above a res_high_po strip, joined by met1 (the unit's
  mid node); terminal a = xhigh top head, b = high_po bottom head, as `ladder_unit`.
- Interdigitation: each segment's n units sit at the ideal positions (k + 1/2)/n of the
  array (fixed string, every ladder bit), so each segment spans the whole array and a
  linear gradient averages out of every ratio; slots fill column by column, both rows.
- D: dummy units at both ends of every row, every terminal on vss (ring met1).
- Routing: each terminal drops on met2 to its net's met3 track in the bus; nets whose x
  spans do not overlap share a track (left-edge).  Every column owns four met2 lanes.
- URPM / RPM are drawn as one band per row (rpm.2 spacing), as the kit's arrays do.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..kits.base import KitError, pdk_root
from ..layout import Canvas, snap
from ..layout import devices as dv
from ..layout import route

UNIT = "ladder_unit"


# ------------------------------------------------------------------ netlist reading
@dataclass
class RrefNetlist:
    pins: list
    unit_res: list                       # [(flavour 'xhigh'|'high', device, L)] in a -> b order
    units: list                          # [(inst, a, b, sub, unit subckt)]
    switches: list                       # [(inst, d, g, s, b, w, l)]
    cells: list                          # [(inst, cellname, {port: net})]
    text: str = ""
    unit_types: dict = field(default_factory=dict)   # subckt name -> its unit_res list


def _subckt(text: str, name: str) -> tuple[list, list]:
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise KitError(f"no .subckt {name} in the netlist: run `make compile KIT=sky130` first")
    body = [l.split() for l in m.group(2).splitlines() if l.strip() and not l.startswith("*")]
    return m.group(1).split(), body


def read_rref(kit, text: str) -> RrefNetlist:
    """The ladder unit and rref block from netlist text (the generated osc.sp)."""
    unit_types = {}
    for name in re.findall(rf"^\.subckt\s+({UNIT}\w*)", text, re.M | re.I):
        _, ubody = _subckt(text, name)
        res = []
        for t in ubody:
            dev = t[4]
            L = float(next(p for p in t[5:] if p.upper().startswith("L=")).split("=")[1])
            res.append(("xhigh" if "xhigh" in dev else "high", dev, L))
        unit_types[name] = res
    if UNIT not in unit_types:
        raise KitError(f"no .subckt {UNIT} in the netlist: run `make compile KIT=sky130` first")
    unit_res = unit_types[UNIT]
    pins, body = _subckt(text, "rref")
    units, switches, cells = [], [], []
    for t in body:
        if t[-1] in unit_types:
            units.append((t[0], t[1], t[2], t[3], t[-1]))
        elif t[5] == kit.nfet_name:
            kv = {p.split("=")[0].upper(): float(p.split("=")[1]) for p in t[6:] if "=" in p}
            switches.append((t[0], t[1], t[2], t[3], t[4], kv["W"], kv["L"]))
        elif t[-1].startswith("sky130_fd_sc_hd__"):
            ports = kit.cell_ports(t[-1])
            cells.append((t[0], t[-1], dict(zip(ports, t[1:-1]))))
        else:
            raise KitError(f"rref layout: no drawer for instance {t[0]} ({t[-1]})")
    return RrefNetlist(pins, unit_res, units, switches, cells, text, unit_types)


def signed_off_netlist(kit, build: Path) -> Path:
    p = build / "netlist" / "osc.sp"
    if not p.exists():
        raise KitError(f"{p} is missing: run `make compile KIT={kit.name}` first")
    return p


# ------------------------------------------------------------------ placement
def interdigitate(units: list) -> list:
    """Order units so every segment (fixed string 'Xfix', ladder bit b 'Xb<b>u') is spread
    evenly over the array: unit k of n at ideal position (k + 1/2) / n."""
    groups: dict = {}
    for u in units:
        m = re.match(r"X(fix|b\d+)", u[0])
        groups.setdefault(m.group(1) if m else u[0], []).append(u)
    keyed = []
    for gi, (g, us) in enumerate(sorted(groups.items())):
        n = len(us)
        for k, u in enumerate(us):
            keyed.append(((k + 0.5) / n, gi, k, u))
    keyed.sort(key=lambda t: (t[0], t[1], t[2]))
    return [t[3] for t in keyed]


@dataclass
class Geometry:
    """Numbers of the floor plan, all derived from kit rules (see the module docstring)."""
    pitch: float = 1.68                  # column: four met2 lanes at 0.42 (0.28 wide, m2.2 0.14)
    lanes: tuple = (-0.63, -0.21, 0.21, 0.63)
    track_pitch: float = 0.7             # met3 track 0.3 + via2 pad 0.33 + m3.2 0.3
    track_gap: float = 1.0               # free x between two nets sharing a track
    ring_margin: float = 1.0             # implant band edge to ring inner edge
    bus_margin: float = 1.0              # implant band to first/last track
    stub_w: float = 0.28                 # met2 lane width (= via2 pad width, m2.4)
    switch_pitch: float = 3.7           # rings 0.58 apart would leave psdm 0.33 < psdm.1 0.38
    switch_ring_gap: float = 0.8


@dataclass
class Drawn:
    gds: Path
    top: str
    area_um2: float
    bbox: tuple
    rows: list = field(default_factory=list)    # [[(kind 'unit'|'dummy', inst, x)]] per row
    ring: dict = field(default_factory=dict)
    tracks: int = 0
    track_info: dict = field(default_factory=dict)   # net -> (y, x0, x1) of its met3 track


@dataclass
class SerpentineGroup:
    """A resistor of the netlist drawn in the array's columns: a -> xhigh (L_x) -> mid ->
    high_po (L_h) -> b, each flavour split into n series strips (one per column, joined
    head to head by met1 in a serpentine).  netgen merges series strips (l add), so the
    group matches the netlist's two devices when n L_strip is the drawn length."""
    name: str
    a: str
    mid: str
    b: str
    l_x: float
    l_h: float
    n: int


def draw_rref(kit, net: RrefNetlist, out_gds: Path | None, geo: Geometry | None = None,
              top: str = "rref", groups: tuple = (), with_side: bool = True, lib=None) -> Drawn:
    """Draw the array (and, with_side, the switches and code inverters to its right).
    groups: SerpentineGroups drawn at the row ends (outside the interdigitated units).
    Without the side, every net of the array that leaves it is a met3 pin at the right edge."""
    lay = kit.layout
    geo = geo or Geometry()
    lib = gdstk.Library(unit=1e-6, precision=1e-9) if lib is None else lib
    cv = Canvas(lay, top, lib)

    (fx, _, lx), (fh, _, lh) = net.unit_res[0], net.unit_res[1]
    if fx != "xhigh" or fh != "high":
        raise KitError("rref layout expects ladder_unit = xhigh_po (a side) + high_po (b side)")
    lx, lh = snap(lx), snap(lh)
    w = kit.res_neg.width
    h, ey = lay.res_head, lay.res_implant_enc_y
    # unit local y: high_po POLYRES 0..lh, xhigh POLYRES from y_x0 (implant gap rpm.2 between)
    y_x0 = lh + h + ey + lay.res_implant_space + ey + h
    unit_top = y_x0 + lx + h + ey                              # top of URPM
    unit_bot = -h - ey                                         # bottom of RPM
    for g in groups:
        if g.n % 2 == 0:
            raise KitError(f"group {g.name}: an odd number of columns is needed (the serpentine ends at the far head)")
        if snap(g.l_x / g.n) > lx + 1e-9 or snap(g.l_h / g.n) > lh + 1e-9:
            raise KitError(f"group {g.name}: strips longer than the unit's; use more columns")

    order = interdigitate(net.units)
    ncols = (len(order) + 1) // 2
    # groups round-robin to (row 0 left, row 1 left, row 0 right, row 1 right)
    ends = {(0, "L"): [], (1, "L"): [], (0, "R"): [], (1, "R"): []}
    for i, g in enumerate(groups):
        ends[[(0, "L"), (1, "L"), (0, "R"), (1, "R")][i % 4]].append(g)
    wl = max(sum(g.n for g in ends[(r, "L")]) for r in (0, 1))
    wr = max(sum(g.n for g in ends[(r, "R")]) for r in (0, 1))
    cols = 1 + wl + ncols + wr + 1
    x_of = lambda c: c * geo.pitch                             # noqa: E731

    # what sits in each (row, column): ('unit', u) | ('group', g, k) | ('dummy', name)
    slot = {}
    for i, u in enumerate(order):
        slot[(i % 2, 1 + wl + i // 2)] = ("unit", u)
    for r in (0, 1):
        c = 1 + wl - sum(g.n for g in ends[(r, "L")])
        for g in ends[(r, "L")]:
            for k in range(g.n):
                slot[(r, c)] = ("group", g, k)
                c += 1
        c = 1 + wl + ncols
        for g in ends[(r, "R")]:
            for k in range(g.n):
                slot[(r, c)] = ("group", g, k)
                c += 1
    rows = [[], []]
    for r in (0, 1):
        for c in range(cols):
            s = slot.get((r, c))
            if s is None:
                slot[(r, c)] = s = ("dummy", f"dummy_r{r}c{c}")
            kind = s[0]
            name = s[1][0] if kind == "unit" else (f"{s[1].name}_{s[2]}" if kind == "group" else s[1])
            rows[r].append((kind, name, x_of(c)))

    def lengths(s):
        if s[0] == "unit":
            (_, _, ux), (_, _, uh) = net.unit_types[s[1][4]]
            return snap(ux), snap(uh)
        if s[0] == "group":
            return snap(s[1].l_x / s[1].n), snap(s[1].l_h / s[1].n)
        return lx, lh

    # connections: (net, lane x, column x, row, local y)
    b_y = -h / 2                                               # middle of high_po bottom head
    a_y = y_x0 + lx + h / 2                                    # middle of a full xhigh top head
    stubs = []
    pins_x: dict = {}
    for (r, c), s in slot.items():
        x = x_of(c)
        la = geo.lanes[0] if r == 0 else geo.lanes[2]
        lb = geo.lanes[1] if r == 0 else geo.lanes[3]
        ux, uh = lengths(s)
        if s[0] == "unit":
            na, nb = s[1][1], s[1][2]
        elif s[0] == "group" and s[2] == 0:
            na, nb = s[1].a, s[1].b
        else:
            continue
        stubs.append((na, x + la, x, r, y_x0 + ux + h / 2))
        stubs.append((nb, x + lb, x, r, b_y))
        pins_x.setdefault(na, []).append(x + la)
        pins_x.setdefault(nb, []).append(x + lb)

    ring_right_x = x_of(cols - 1) + w / 2 + lay.res_implant_enc_x + geo.ring_margin
    array_x1 = ring_right_x + 0.6                              # ring outer with its met1
    sw_x0 = array_x1 + 2.0
    sw_cells = []
    inv_pitch = 1.38 + 0.46
    if with_side:
        for k, s in enumerate(net.switches):
            sw_cells.append((s, sw_x0 + k * geo.switch_pitch + geo.switch_ring_gap + 0.2))
        inv_x0 = sw_x0 + len(net.switches) * geo.switch_pitch + 2.0
        right_edge = inv_x0 + len(net.cells) * inv_pitch + 0.46 + 1.0
        pins = list(net.pins)
    else:
        inv_x0 = sw_x0
        right_edge = array_x1 + 1.5
        inside = set(pins_x)
        pins = [n for n in inside if n in {"vref", "vss"} or any(n in s[1:5] for s in net.switches)
                or any(n in (g.a, g.b) for g in groups)]
        pins = sorted(set(pins) | {"vss"})

    spans: dict = {n: [min(xs), max(xs)] for n, xs in pins_x.items()}

    def widen(n, x):
        if n in spans:
            spans[n][0] = min(spans[n][0], x)
            spans[n][1] = max(spans[n][1], x)
        else:
            spans[n] = [x, x]

    for s, sx in sw_cells:
        for n in s[1:5]:
            widen(n, sx - 1.2)
            widen(n, sx + 2.4)
    vss_net, vdd_net = "vss", "vdd"
    if with_side:
        for k, (inst, cname, pm) in enumerate(net.cells):
            cx = inv_x0 + k * inv_pitch
            for n in pm.values():
                widen(n, cx)
                widen(n, cx + inv_pitch)
    widen(vss_net, ring_right_x)
    for p in pins:
        widen(p, right_edge)
    spans_g = {n: (a - geo.track_gap / 2, b + geo.track_gap / 2) for n, (a, b) in spans.items()}
    track = route.left_edge(spans_g)
    ntracks = max(track.values()) + 1

    # y positions: row 1 origin at 0; bus above row 1's top; row 0 above the bus
    row1_y = 0.0
    bus_y0 = row1_y + unit_top + geo.bus_margin
    track_y = {n: bus_y0 + (t + 0.5) * geo.track_pitch for n, t in track.items()}
    bus_y1 = bus_y0 + ntracks * geo.track_pitch
    row0_y = bus_y1 + geo.bus_margin - unit_bot
    row_y = (row0_y, row1_y)

    # ---- strips (flat: Magic combines layers per cell, the implants must share it)
    heads = {}                                                 # (r, c) -> ports of both strips
    for r in (0, 1):
        oy = row_y[r]
        for c in range(cols):
            s = slot[(r, c)]
            ux, uh = lengths(s)
            x = x_of(c)
            px = dv.res_poly(cv, "high", w, uh, x=x, y=oy, implant=False)
            xx = dv.res_poly(cv, "xhigh", w, ux, x=x, y=oy + y_x0, implant=False)
            heads[(r, c)] = (xx, px)
            if s[0] != "group" or s[2] == s[1].n - 1:
                # the unit's mid node (a group joins its flavours in its last column only)
                t, bt = px["top"][1], xx["bot"][1]
                cv.rect("met1", min(t[0], bt[0]), t[1], max(t[2], bt[2]), bt[3])
        xa, xb = x_of(0) - w / 2, x_of(cols - 1) + w / 2
        dv.res_implant(cv, "high", xa, oy - h, xb, oy + lh + h)
        dv.res_implant(cv, "xhigh", xa, oy + y_x0 - h, xb, oy + y_x0 + lx + h)

    # ---- serpentine links of the groups: xhigh strips k -> k+1 join at the bottom head
    #      when k is even, at the top when odd; the high_po strips run back the same way
    for (r, c), s in slot.items():
        if s[0] != "group" or s[2] == s[1].n - 1:
            continue
        g, k = s[1], s[2]
        (xx0, px0), (xx1, px1) = heads[(r, c)], heads[(r, c + 1)]
        for p0, p1, at_bottom in ((xx0, xx1, k % 2 == 0), (px0, px1, (g.n - 2 - k) % 2 == 0)):
            b0 = p0["bot" if at_bottom else "top"][1]
            b1 = p1["bot" if at_bottom else "top"][1]
            ym = (b0[1] + b0[3]) / 2 if at_bottom else (b0[1] + b0[3]) / 2
            cv.rect("met1", b0[0], ym - 0.16, b1[2], ym + 0.16)

    # ---- guard ring around both rows and the bus
    ex = lay.res_implant_enc_x
    gx0 = x_of(0) - w / 2 - ex - geo.ring_margin
    gx1 = ring_right_x
    gy0 = row1_y + unit_bot - geo.ring_margin
    gy1 = row0_y + unit_top + geo.ring_margin
    ring = dv.guard_ring(cv, gx0, gy0, gx1, gy1, kind="p")
    left_m1, right_m1 = ring["met1"][2], ring["met1"][3]

    # dummies: a, b and mid (met1) to the ring's met1 at the side: no node of a dummy floats.
    # A dummy column is tied on the side it is nearest to; dummies beside the ring only.
    for r in (0, 1):
        oy = row_y[r]
        for c, (kind, inst, x) in enumerate(rows[r]):
            if kind != "dummy":
                continue
            left = x < (gx0 + gx1) / 2
            side_box = left_m1 if left else right_m1
            between = [cc for cc in (range(0, c) if left else range(c + 1, cols)) if slot[(r, cc)][0] != "dummy"]
            if between:
                raise KitError(f"dummy at column {c} of row {r} is not at the row's end")
            for yy in (oy + a_y, oy + b_y, oy + (lh + y_x0) / 2):     # a, b and the mid node
                x_end = side_box[0] if left else side_box[2]
                cv.rect("met1", min(x, x_end), yy - 0.16, max(x, x_end), yy + 0.16)

    # ---- terminals: met1 jog to the lane, via1, met2 down/up to the track, via2
    for net_name, lane_x, xc, r, ly in stubs:
        y = row_y[r] + ly
        cv.rect("met1", min(xc, lane_x) - 0.16, y - 0.16, max(xc, lane_x) + 0.16, y + 0.16)
        dv.via_stack(cv, lane_x, y, "met1", "met2")
        _stub(cv, geo, lane_x, y, track_y[net_name])

    # ---- vss: ring to the vss track (via stack on the ring's right side, pads along the track)
    rx = (right_m1[0] + right_m1[2]) / 2
    dv.via_stack(cv, rx, track_y[vss_net], "met1", "met3", vertical=False)

    sw_top_y = bus_y0 - 1.0                                    # switch ring tops below the bus
    for s, sx in sw_cells:
        inst, d, g, src, b, sw_w, sw_l = s
        sub = Canvas(lay, f"sw_{inst}", lib)
        ports = dv.mos(sub, "n", sw_w, sw_l, nf=1, x=0.0, y=0.0, ring_gap=geo.switch_ring_gap)
        rb = ports["ring"]["outer"]
        oy = sw_top_y - rb[3]
        ox = sx
        for poly in sub.cell.polygons:                         # flat copy, as the array
            cv.cell.add(poly.copy().translate(ox, oy))
        sd0, sd1, gb = ports["sd0"][1], ports["sd1"][1], ports["g"][1]
        ring_top = ports["ring"]["met1"][1]
        ymid = oy + (sd0[1] + sd0[3]) / 2
        # drain: jog left of sd0, source: jog right of sd1, gate: centre of the head bar,
        # body: left end of the ring's top side
        pts = [(d, ox + sd0[0] - 0.3, ox + (sd0[0] + sd0[2]) / 2, ymid),
               (src, ox + sd1[2] + 0.3, ox + (sd1[0] + sd1[2]) / 2, ymid)]
        for net_name, lane_x, xc, y in pts:
            cv.rect("met1", min(xc, lane_x) - 0.16, y - 0.16, max(xc, lane_x) + 0.16, y + 0.16)
            dv.via_stack(cv, lane_x, y, "met1", "met2")
            _stub(cv, geo, lane_x, y, track_y[net_name])
        gx = ox + (gb[0] + gb[2]) / 2
        gy = oy + (gb[1] + gb[3]) / 2
        dv.via_stack(cv, gx, gy, "met1", "met2")
        _stub(cv, geo, gx, gy, track_y[g])
        bx = ox + ring_top[0] + 0.2
        by = oy + (ring_top[1] + ring_top[3]) / 2
        dv.via_stack(cv, bx, by, "met1", "met2")
        _stub(cv, geo, bx, by, track_y[b])

    if with_side and net.cells:
        # code inverters: kit cells by reference, each beside a tap cell
        kit_lib = _kit_cells(kit, {c[1] for c in net.cells} | {lay.stdcell_tap})
        for c in kit_lib.values():
            if c.name not in {x.name for x in lib.cells}:
                lib.add(c)
        cell_y = sw_top_y - lay.stdcell_height - 0.2
        for k, (inst, cname, pm) in enumerate(net.cells):
            tx = inv_x0 + k * inv_pitch
            cv.place(kit_lib[lay.stdcell_tap], tx, cell_y)
            cv.place(kit_lib[cname], tx + 0.46, cell_y)
            a_net, y_net = pm["A"], pm["Y"]
            # pin centres on the cell's own li pins (A: 0.485, 1.195; Y: 0.935, 1.185 in the cell)
            for net_name, px, py, vert in ((a_net, 0.485, 1.195, False), (y_net, 0.935, 1.185, True)):
                X, Y = tx + 0.46 + px, cell_y + py
                dv.via_stack(cv, X, Y, "li", "met2", vertical=vert)
                _stub(cv, geo, X, Y, track_y[net_name])
            if pm["VGND"] != vss_net or pm["VPWR"] != vdd_net:
                raise KitError("rref layout: code inverters must sit on vdd / vss")
        cv.place(kit_lib[lay.stdcell_tap], inv_x0 + len(net.cells) * inv_pitch, cell_y)
        for net_name, tx, ry in ((vss_net, inv_x0, cell_y), (vdd_net, inv_x0 + inv_pitch, cell_y + lay.stdcell_height)):
            X = tx + 0.23
            dv.via_stack(cv, X, ry, "met1", "met2")
            _stub(cv, geo, X, ry, track_y[net_name])

    # ---- tracks (met3) and pins at the right edge
    for n, (a, b) in spans.items():
        # as wide as the via2 pads (they never stick out), at least 0.75 long (m3.6 area)
        route.hwire(cv, "met3", a, max(b, a + 0.45), track_y[n], w=lay.via2 + 2 * lay.m3_enc_via2)
    pin_at = {}
    for p in pins:
        y = track_y[p]
        box = (right_edge - 0.6, y - lay.m3_width / 2, right_edge, y + lay.m3_width / 2)
        cv.label("met3", p, right_edge - 0.3, y, pin_box=box)
        pin_at[p] = (right_edge, y)
    # a vss label on the ring too (substrate name)
    cv.label("met1", "vss", (left_m1[0] + left_m1[2]) / 2, (left_m1[1] + left_m1[3]) / 2)

    x0, y0, x1, y1 = cv.bbox()
    cv.rect("boundary", x0, y0, x1, y1)
    lib.add(cv.cell)
    if out_gds is not None:
        out_gds.parent.mkdir(parents=True, exist_ok=True)
        lib.write_gds(str(out_gds))
    d = Drawn(out_gds, top, (x1 - x0) * (y1 - y0), (x0, y0, x1, y1), rows,
              dict(inner=ring["inner"], outer=ring["outer"], width=ring["width"]), ntracks,
              {n: (track_y[n], a, b) for n, (a, b) in spans.items()})
    d.lib, d.cell, d.pin_at = lib, cv.cell, pin_at
    return d


def _stub(cv, geo, x, y_from, y_track):
    """met2 lane from a via at (x, y_from) to the net's track, via2 at the track."""
    w = geo.stub_w
    cv.rect("met2", x - w / 2, min(y_from, y_track) - 0.185, x + w / 2, max(y_from, y_track) + 0.185)
    cv.rect_c("via2", x, y_track, cv.lay.via2, cv.lay.via2)
    e = cv.lay.m3_enc_via2
    cv.rect_c("met3", x, y_track, cv.lay.via2 + 2 * e, cv.lay.via2 + 2 * e)


def _kit_cells(kit, names: set) -> dict:
    """The named standard cells read from the kit's GDS (by reference: written only into
    the build GDS, never into the repository)."""
    path = pdk_root() / kit.layout.stdcell_gds
    if not path.exists():
        raise KitError(f"standard-cell GDS {path} missing: check PDK_ROOT")
    src = gdstk.read_gds(str(path))
    by_name = {c.name: c for c in src.cells}
    out = {}
    for n in names:
        if n not in by_name:
            raise KitError(f"cell {n} not in {path}")
        for c in [by_name[n]] + by_name[n].dependencies(True):
            out[c.name] = c
    return out
