"""Layout of the whole store `store_<words>x<bits>` (SKY130): the tiled array (sram_layout)
above the periphery, drawn from the store netlist's `store_periphery_<words>x<bits>`.

Floor plan (y up):

    riser     +-- sram_array_<w>x<b> (cells, mirrored rows) --+ supply straps
    channel   |  wordlines leave left on met3 -> risers       |
    (met4,    +-- bitlines leave below on met2 -> met4 drops --+ vss drop (met4)
    one per   +-- tier 0: row of kit cells / precharge pMOS ---+
    net)      |   == bus: met3 tracks ==                      |  pins at the right end
              +-- tier 1 ... --------------------------------+

- Periphery items reuse the oscillator's tier items (osc_layout.cell_item / mos_item /
  _draw_item): kit standard cells by reference with tap cells beside them, pins landing on
  met2 lanes down to their tier's met3 bus; the precharge pMOS in its own N+ ring and n-well.
- Cells on another supply (the always-on output latches on vdd, the rest on vdd_p) never
  abut: a 2 um gap keeps their rails and n-wells apart.
- A net in more than one bus, or a wordline, gets a met4 riser in the channel left of the
  array; a bitline (and the array's vss) drops on met4 at its own x through the tiers below
  and lands by via3 on its track in each tier that uses it.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import gdstk

from ..kits.base import KitError
from ..layout import Canvas, snap
from ..layout import devices as dv
from ..layout import route
from . import osc_layout as ol
from . import rref_layout as rl
from . import sram_layout as sl

TRACK_PITCH = 0.7            # met3 track 0.33 (via2 pad) + m3.2 0.3, as the oscillator's array bus
RISER_PITCH = 0.7            # met4 0.3 + via3 pad 0.33 + m4.2 0.3


@dataclass
class StoreDrawn:
    gds: Path
    top: str
    size: tuple
    bbox: tuple
    tiers: int
    array_bbox: tuple


def mos_item(lay, lib, name, kind, d, g, s, b, w, l) -> "ol.Item":
    """A periphery MOS in its own body ring, as osc_layout.mos_item for the upper row, but
    with the source/drain jogs kept outside the columns (at L = 0.15 um the columns are only
    0.21 apart, and a jog centred on its column would come within m1.2 of the other)."""
    cv = Canvas(lay, name, lib)
    ports = dv.mos(cv, kind, w, l, nf=1, ring_gap=1.1, nwell=False)
    sd0, sd1, gb = ports["sd0"][1], ports["sd1"][1], ports["g"][1]
    ymid = (sd0[1] + sd0[3]) / 2
    pins = []
    lane0, lane1 = sd0[0] - 0.3, sd1[2] + 0.3
    cv.rect("met1", lane0 - 0.16, ymid - 0.16, sd0[2], ymid + 0.16)
    cv.rect("met1", sd1[0], ymid - 0.16, lane1 + 0.16, ymid + 0.16)
    pins.append((d, lane0, ymid, "met1"))
    pins.append((s, lane1, ymid, "met1"))
    pins.append((g, (gb[0] + gb[2]) / 2, (gb[1] + gb[3]) / 2, "met1"))
    ring_side = ports["ring"]["met1"][0]                      # the side facing the bus below
    pins.append((b, ring_side[0] + 0.2, (ring_side[1] + ring_side[3]) / 2, "met1"))
    return ol.Item(name, kind, cv, ports["bbox"], pins)


def periphery_items(kit, text: str, words: int, bits: int, lib):
    """(supply, item) for every device of store_periphery: kit cells and our pMOS."""
    lay = kit.layout
    subs = sl.subckts(text)
    name = f"store_periphery_{words}x{bits}"
    if name not in subs:
        raise KitError(f"no .subckt {name} in the store netlist")
    ports, body = subs[name]
    cells, mos = [], []
    for t in body:
        params = {p.split("=")[0].upper(): float(p.split("=")[1]) for p in t if "=" in p}
        args = [a for a in t[1:] if "=" not in a]
        model = args[-1]
        if model in sl.MOS:
            mos.append((t[0], sl.MOS[model], *args[:4], params["W"], params["L"]))
        elif model.startswith("sky130_fd_sc_hd__"):
            cells.append((t[0], model, dict(zip(kit.cell_ports(model), args[:-1]))))
        else:
            raise KitError(f"store layout: no drawer for {t[0]} ({model})")
    kit_cells = rl._kit_cells(kit, {c[1] for c in cells} | {lay.stdcell_tap})
    for c in kit_cells.values():
        if c.name not in {x.name for x in lib.cells}:
            lib.add(c)
    items = []
    for inst, cell, pm in cells:
        items.append((pm["VPWR"], ol.cell_item(kit, kit_cells, inst, cell, pm)))
    for m in mos:
        if m[1] != "p":
            raise KitError("store layout: the periphery's own devices are pMOS only in this floor plan")
        items.append(("pmos", mos_item(lay, lib, *m)))
    return ports, items


def _order(items, bits: int):
    """Column circuits of bit b together where the netlist allows: the loader stage, its two
    write drivers, the precharge and the sense inverter; then the decoder; the always-on
    output latches last (their own supply)."""
    import re
    def key(it):
        sup, item = it
        n = item.name
        m = re.match(r"X(sr|wd|wdb|pre|sa)(\d+)$", n)
        if sup == "vdd":
            return (3, 0, n)
        if sup == "pmos":
            return (1, int(re.search(r"\d+", n).group()), n)
        if m:
            return (0, int(m.group(2)), ["sr", "wd", "wdb", "sa"].index(m.group(1)) if m.group(1) != "pre" else 9)
        return (2, 0, n)
    return sorted(items, key=key)


def draw_store(kit, text: str, words: int, bits: int, out_gds: Path) -> StoreDrawn:
    lay = kit.layout
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top_name = f"store_{words}x{bits}"
    subs = sl.subckts(text)
    pins = subs[top_name][0]
    ad = sl.draw_array(kit, text, words, bits, lib)
    sl.label_array_pins(ad)
    lib.add(ad.canvas.cell)
    ports, items = periphery_items(kit, text, words, bits, lib)
    items = _order(items, bits)
    top = Canvas(lay, top_name, lib)

    # ---- tiers: one row each (cells, pMOS), filled left to right
    AW = ad.bbox[2]
    row_width = max(AW + 4.0, 60.0)
    rows, cur, x, prev = [], [], 0.0, None
    for sup, it in items:
        w = it.box[2] - it.box[0]
        gap = 0.0 if prev is None else (0.0 if sup == prev[0] and it.kind == "cell" else
                                          0.7 if sup == prev[0] else 2.0)
        if cur and x + gap + w > row_width:
            rows.append(cur)
            cur, x, gap = [], 0.0, 0.0
        cur.append((sup, it, x + gap))
        x += gap + w
        prev = (sup, it)
    if cur:
        rows.append(cur)
    n_t = len(rows)

    # ---- which nets live where
    bus_nets = [{p[0] for _s, it, _x in row for p in it.pins} for row in rows]
    count = {}
    for nets in bus_nets:
        for n in nets:
            count[n] = count.get(n, 0) + 1
    drops_local = dict(ad.bl_at)                       # bitline -> (x, y) in array coordinates
    wl = dict(ad.wl_at)
    risers = sorted({n for n, c in count.items() if c > 1 and n not in drops_local and n != "vss"} | set(wl))
    chan_x0 = 0.0
    riser_x = {n: chan_x0 + RISER_PITCH * k for k, n in enumerate(risers)}
    ax = chan_x0 + RISER_PITCH * len(risers) + 2.0     # array origin x (its wordline stubs end at ax - 1)
    tiers_x0 = ax - 1.0
    right_edge = max(tiers_x0 + row_width, ax + AW + 2.6) + 1.0
    # array placed with its cells' bottom at y = 0
    top.place(ad.canvas, ax, 0.0)
    # bitline drops: wbl/wblb straight down on met4 from the stub end; rbl jogs right on met3
    drop_x = {}
    y_stub = -1.0
    y_jog = -2.1
    for n, (x, y) in drops_local.items():
        X = snap(ax + x)
        if n.startswith("rbl"):
            top.rect("met2", X - 0.07, y_jog, X + 0.07, y_stub + 0.2)
            dv.via_stack(top, X, y_jog, "met2", "met3", vertical=False)
            X2 = X + 0.48
            route.hwire(top, "met3", X, X2, y_jog, w=0.33)
            dv.via_stack(top, X2, y_jog, "met3", "met4", vertical=False)
            drop_x[n] = (X2, y_jog)
        else:
            dv.via_stack(top, X, y_stub, "met2", "met4")
            drop_x[n] = (X, y_stub)
    # the array's vss strap drops on met4 too; vdd_cell is a top-level pin on its strap
    sx, sy0, _ = ad.supply_at["vss"]
    dv.via_stack(top, ax + sx, sy0, "met2", "met4")
    drop_x["vss"] = (ax + sx, sy0)
    vx, vy0, _ = ad.supply_at["vdd_cell"]
    # ---- tier plans (y from the array down)
    plans = []
    for t, row in enumerate(rows):
        xs = {}
        placed = []
        for sup, it, xo in row:
            ox = tiers_x0 + xo - it.box[0]
            placed.append((sup, it, ox))
            for net, px, py, layer in it.pins:
                xs.setdefault(net, []).append(ox + px)
        for n in bus_nets[t]:
            if n in riser_x:
                xs[n].append(riser_x[n])
            if n in drop_x:
                xs[n].append(drop_x[n][0])
        plans.append(dict(placed=placed, xs=xs))
    # top-level pins: at the right end of their track in the first tier that holds them
    pin_tier = {}
    for n in pins:
        if n == "vdd_cell":
            continue
        for t in range(n_t):
            if n in bus_nets[t]:
                pin_tier[n] = t
                plans[t]["xs"][n].append(right_edge)
                break
        else:
            raise KitError(f"store layout: pin {n} is on no bus")
    y_cursor = y_jog - 2.5
    track_y, tier_span = {}, []
    for t, P in enumerate(plans):
        spans = {n: (min(v) - 0.5, max(v) + 0.5) for n, v in P["xs"].items()}
        trk = route.left_edge(spans)
        ntr = (max(trk.values()) + 1) if trk else 0
        row_h = max(it.box[3] - it.box[1] for _s, it, _x in P["placed"])
        row_top = y_cursor
        row_bot = row_top - row_h
        bus_top = row_bot - 1.0
        ty = {n: bus_top - 1.0 - (k + 0.5) * TRACK_PITCH for n, k in trk.items()}
        bus_bot = bus_top - 1.0 - ntr * TRACK_PITCH - 1.0
        P.update(spans=spans, ty=ty, row_bot=row_bot, row_h=row_h)
        track_y[t] = ty
        tier_span.append((bus_bot, row_top))
        y_cursor = bus_bot - 1.5
    # ---- draw the tiers
    for t, P in enumerate(plans):
        ty = P["ty"]
        for sup, it, ox in P["placed"]:
            oy = P["row_bot"] - it.box[1]
            ol._draw_item(top, kit, it, ox, oy, ty, upper=True)
        # one n-well over each run of pMOS (mos_item draws rings without it)
        ol.nwell_over_pmos_runs(top, [(it, ox) for sup, it, ox in P["placed"]], P["row_bot"], lay)
        for n, (a, b) in P["spans"].items():
            route.hwire(top, "met3", a + 0.5, max(b - 0.5, a + 0.5 + 0.45), ty[n], w=lay.via2 + 2 * lay.m3_enc_via2)
            if n not in pins:
                top.label("met3", n, a + 0.5, ty[n])
    # ---- risers (left channel) and drops (met4) onto their tracks
    def land(x, y):
        top.rect_c("via3", x, y, lay.via3, lay.via3)
        top.rect_c("met3", x, y, 0.38, 0.33)
        top.rect_c("met4", x, y, 0.33, 0.33)
    for n, x in riser_x.items():
        ys = [track_y[t][n] for t in range(n_t) if n in track_y[t]]
        if n in wl:
            wx, wy = wl[n]
            route.hwire(top, "met3", x, ax + wx, wy, w=0.33)
            ys.append(wy)
        for y in ys:
            land(x, y)
        route.vwire(top, "met4", x, min(ys), max(ys), w=lay.m4_width)
    for n, (x, y0) in drop_x.items():
        ys = [track_y[t][n] for t in range(n_t) if n in track_y[t]]
        if not ys:
            raise KitError(f"store layout: {n} leaves the array but no tier uses it")
        for y in ys:
            land(x, y)
        route.vwire(top, "met4", x, min(ys), y0, w=lay.m4_width)
    # ---- top-level pins in the netlist's order
    for n in pins:
        if n == "vdd_cell":
            X, Y = ax + vx, vy0 + 0.3
            top.rect("met2", X - 0.1, vy0, X + 0.1, vy0 + 0.6)
            top.label("met2", n, X, Y, pin_box=(X - 0.1, Y - 0.15, X + 0.1, Y + 0.15))
            continue
        y = track_y[pin_tier[n]][n]
        top.label("met3", n, right_edge - 0.3, y, pin_box=(right_edge - 0.6, y - 0.15, right_edge, y + 0.15))
    x0, y0, x1, y1 = top.bbox()
    top.rect("boundary", x0, y0, x1, y1)
    lib.add(top.cell)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out_gds))
    return StoreDrawn(out_gds, top_name, (x1 - x0, y1 - y0), (x0, y0, x1, y1), n_t,
                      (ax, 0.0, ax + AW, ad.bbox[3]))


def write_store_gds(kit, text, words, bits, out_gds) -> StoreDrawn:
    return draw_store(kit, text, words, bits, out_gds)
