"""Layout of the 8T trim store (SKY130): the cell `sram8t`, the tiled array and the whole
store with its standard-cell periphery, drawn from the store's own netlist
(cotile/blocks/sram_array.render_store with the frozen cell of spec/store.toml), so every
device size comes from the sizing code, never from this file.

The cell (y up; x across a word):

    vdd_cell rail (met1) over an N+ tap strip          <- shared with the mirrored row above
    pMOS line (head down): q | pu_q | vdd_cell | pu_qb | qb            (n-well)
    -- gate heads of the pMOS (P band: the qb cross link, met2)
    -- gate heads of the nMOS (N band: the q cross link, met2; wwl on met3)
    nMOS line (heads up):  wbl | pg_q | q | pd_q | vss | pd_qb | qb | pg_qb | wblb
    read port (head down): rbl | rd_acc | rmid | rd_drv | vss     (rd_drv's gate under q)
    -- heads of the read port (rwl on met3)
    vss rail (met1) over a P+ tap strip                 <- shared with the mirrored row below

Devices of one line share diffusion (a device is drawn by devices.mos, the next one placed
so its first source/drain column falls on the previous one's last).  The two gates of each
inverter are one poly strip (pMOS gate joined to the nMOS gate).  Bitlines wbl, wblb, rbl
run vertically on met2 (one lane each, clear of every via), wordlines wwl, rwl horizontally
on met3; q and qb go up/down on met2 at their columns and cross on met2 in two bands.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..kits.base import KitError
from ..layout import Canvas, snap
from ..layout import devices as dv

MOS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}


# ------------------------------------------------------------------ netlist
def store_netlist(kit, words: int = 16, bits: int = 16) -> str:
    """The store's netlist with the frozen cell (spec/store.toml), as the benches use it."""
    from .. import store
    from ..analysis import sram
    from .sram_array import render_store
    choice = store.design_choice(kit.name, store.load_spec())
    c = sram.candidate(choice["cell"], kit.lmin, kit.wmin, kit.thick)
    return render_store(kit, c, words, bits)


def subckts(text: str) -> dict:
    """name -> (ports, [token lists]) with continuation lines joined."""
    out = {}
    text = re.sub(r"\n\+", " ", text)
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I):
        body = [l.split() for l in m.group(3).splitlines() if l.strip() and not l.lstrip().startswith("*")]
        out[m.group(1)] = (m.group(2).split(), body)
    return out


@dataclass
class Dev:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float


def devices_of(sub) -> dict:
    """MOS devices of a subcircuit body: instance name (without X) -> Dev."""
    out = {}
    for t in sub[1]:
        params = {p.split("=")[0].upper(): float(p.split("=")[1]) for p in t if "=" in p}
        args = [a for a in t[1:] if "=" not in a]
        if args[-1] in MOS:
            out[t[0][1:]] = Dev(t[0][1:], MOS[args[-1]], *args[:4], params["W"], params["L"])
    return out


# ------------------------------------------------------------------ drawing helpers
def _xform(box, x, y, flip):
    x0, y0, x1, y1 = box
    if flip:
        y0, y1 = -y1, -y0
    return (x0 + x, y0 + y, x1 + x, y1 + y)


def place_mos(cv: Canvas, dev: Dev, x: float, y: float, flip: bool = False) -> dict:
    """devices.mos drawn at (x, y) (diffusion from y up, or, flip=True, from y down with the
    gate head below).  Returns the ports moved: sd0, sd1, g boxes and the gate centre x."""
    t = Canvas(cv.lay, f"_{dev.name}")
    p = dv.mos(t, dev.kind, dev.w, dev.l, nf=1, ring=False, nwell=False)
    for poly in t.cell.polygons:
        q = poly.copy()
        if flip:
            q.scale(1, -1)
        cv.cell.add(q.translate(x, y))
    return {k: _xform(p[k][1], x, y, flip) for k in ("sd0", "sd1", "g")} | {
        "gx": p["gates_x"][0] + x, "bbox": _xform(p["bbox"], x, y, flip)}


def _cx(b):
    return (b[0] + b[2]) / 2


def _cy(b):
    return (b[1] + b[3]) / 2


def via12(cv, x, y):
    """via (met1 -> met2) with its pads, pads vertical."""
    return dv.via_stack(cv, x, y, "met1", "met2")


# ------------------------------------------------------------------ the cell
@dataclass
class CellDrawn:
    canvas: Canvas
    pitch_x: float
    pitch_y: float
    lanes: dict                 # bitline -> x (met2, full height)
    wordlines: dict             # wordline -> y (met3, full width)
    rails: dict                 # 'vss' / 'vdd_cell' -> y of the rail centre (cell edges)
    x_left: float               # left edge of the cell boundary
    devices: dict = field(default_factory=dict)


def draw_cell(kit, text: str, lib: gdstk.Library | None = None, name: str = "sram8t") -> CellDrawn:
    """The 8T cell from the netlist's sram8t."""
    lay = kit.layout
    subs = subckts(text)
    if "sram8t" not in subs:
        raise KitError("no .subckt sram8t in the store netlist")
    D = devices_of(subs["sram8t"])
    need = {"pu_q", "pu_qb", "pd_q", "pd_qb", "pg_q", "pg_qb", "rd_acc", "rd_drv"}
    if set(D) != need:
        raise KitError(f"sram8t layout: expected devices {sorted(need)}, netlist has {sorted(D)}")
    # the topology this floor plan assumes (checked, not presumed)
    def nets(d):
        return {d.d, d.s}
    assert nets(D["pg_q"]) == {"wbl", "q"} and nets(D["pd_q"]) == {"q", "vss"} and D["pd_q"].g == "qb"
    assert nets(D["pd_qb"]) == {"qb", "vss"} and nets(D["pg_qb"]) == {"qb", "wblb"} and D["pd_qb"].g == "q"
    assert nets(D["pu_q"]) == {"q", "vdd_cell"} and nets(D["pu_qb"]) == {"qb", "vdd_cell"}
    assert D["pu_q"].g == "qb" and D["pu_qb"].g == "q"
    assert nets(D["rd_acc"]) == {"rbl", "rmid"} and nets(D["rd_drv"]) == {"rmid", "vss"} and D["rd_drv"].g == "q"
    cv = Canvas(lay, name, lib)

    # column pitch of a line: one device's sd0 -> sd1 distance (L + contact + 2 gaps)
    probe = Canvas(lay, "_probe")
    pp = dv.mos(probe, "n", D["pd_q"].w, D["pd_q"].l, ring=False)
    col0 = _cx(pp["sd0"][1])
    step = _cx(pp["sd1"][1]) - col0
    for d in D.values():
        pt = dv.mos(Canvas(lay, "_p2"), d.kind, d.w, d.l, ring=False, nwell=False)
        if abs(_cx(pt["sd1"][1]) - _cx(pt["sd0"][1]) - step) > 1e-6:
            raise KitError("sram8t layout: every device must have the same gate length (shared diffusion)")
    # ---- nMOS line at y = 0: wbl | pg_q | q | pd_q | vss | pd_qb | qb | pg_qb | wblb
    P = {}
    for k, n in enumerate(("pg_q", "pd_q", "pd_qb", "pg_qb")):
        P[n] = place_mos(cv, D[n], k * step, 0.0)
    c = [col0 + k * step for k in range(5)]          # column x: wbl, q, vss, qb, wblb
    wn = D["pd_q"].w
    n_top = wn                                         # nMOS diffusion top
    g_pad = P["pd_q"]["g"]                             # head met1 pad (y range of the N band)
    # ---- pMOS line, flipped (heads down), columns on c1..c3: q | pu_q | vdd | pu_qb | qb
    wp = D["pu_q"].w
    # its head pads sit >= m1.2 above the nMOS head pads (separate heads on one poly strip)
    head_h = g_pad[3] - n_top                          # diffusion top -> top of the head pad
    y_p = snap(g_pad[3] + lay.m1_space + 0.02 + head_h)   # pMOS diffusion bottom edge
    # (flipped device drawn from y = y_p + wp downwards: its diffusion spans y_p .. y_p + wp)
    for k, n in enumerate(("pu_q", "pu_qb")):
        P[n] = place_mos(cv, D[n], (k + 1) * step, y_p + wp, flip=True)
    nw_bot = max(y_p - lay.nwell_enc_pdiff, n_top + 0.34)          # ndiff to n-well 0.34 (nwell.? / difftap.9)
    # ---- read port, flipped below: rbl | rd_acc | rmid | rd_drv | vss, rd_drv's gate on c1
    wr = D["rd_acc"].w
    gate_off = P["pd_q"]["gx"] - 1 * step - 0.0       # gate centre of a device drawn at x = 0
    x_r = c[1] - step - gate_off                      # rd_acc at x_r, rd_drv at x_r + step
    y_r_top = snap(-lay.poly_ext_gate - lay.poly_space - lay.poly_ext_gate)   # read diffusion top
    P["rd_acc"] = place_mos(cv, D["rd_acc"], x_r, y_r_top, flip=True)
    P["rd_drv"] = place_mos(cv, D["rd_drv"], x_r + step, y_r_top, flip=True)
    r_cols = [x_r + col0 + k * step for k in range(3)]   # rbl, rmid, vss
    r_pad = P["rd_acc"]["g"]                           # read heads' met1 pads (y range)
    # ---- join each inverter's gates: poly strip from the nMOS head to the pMOS head
    for n_, p_ in (("pd_q", "pu_q"), ("pd_qb", "pu_qb")):
        gx = P[n_]["gx"]
        l = D[n_].l
        cv.rect("poly", gx - l / 2, n_top, gx + l / 2, y_p)
    # one nselect band over both nMOS lines (two boxes 0.22 apart would break nsd.2)
    cv.rect("nsdm", x_r - lay.implant_enc_diff, y_r_top - wr - lay.implant_enc_diff,
            c[4] + col0 + lay.implant_enc_diff, lay.implant_enc_diff)
    # the two head pads of each joined gate are one met1 shape (same net, m1.2 between them)
    for n_, p_ in (("pd_q", "pu_q"), ("pd_qb", "pu_qb")):
        a, b = P[n_]["g"], P[p_]["g"]
        cv.rect("met1", a[0], a[1], a[2], b[3])
        gx = P[n_]["gx"]
        h = lay.licon / 2 + lay.npc_enc_licon              # npc.2: the two heads' npc merged
        cv.rect("npc", gx - h, a[1], gx + h, b[3])
    # rmid: its column pad alone is below m1.6 (minimum area): grow it
    rm = r_cols[1]
    cv.rect("met1", rm - 0.115, y_r_top - wr / 2 - 0.25, rm + 0.115, y_r_top - wr / 2 + 0.25)
    # ---- rails and tap strips at the cell edges
    tap_h = lay.licon + 2 * 0.085
    y_vss = snap(r_pad[1] - 0.14 - 0.5)               # bottom rail centre
    y_vdd = snap(y_p + wp + 0.14 + 0.45)              # top rail centre
    x_r_edge = snap(c[4] + 0.6)
    # cell width: wbl lane left of rbl, room for the neighbour's diffusion
    lane_wbl = snap(r_cols[0] - 0.42)
    x_l = snap(lane_wbl - 0.3)
    width = snap(x_r_edge - x_l)
    ti = lay.nwell_enc_ntap + 0.02      # tap strips stop short of the cell edge (n-well overlap of an N tap)
    for yc, kind in ((y_vss, "p"), (y_vdd, "n")):
        cv.rect("tap", x_l + ti, yc - tap_h / 2, x_l + width - ti, yc + tap_h / 2)
        cv.rect("psdm" if kind == "p" else "nsdm", x_l, yc - tap_h / 2 - lay.implant_enc_diff,
                x_l + width, yc + tap_h / 2 + lay.implant_enc_diff)
        cv.rect("li", x_l, yc - tap_h / 2, x_l + width, yc + tap_h / 2)
        dv.cut_array(cv, "licon", lay.licon, lay.licon_space, x_l + ti + lay.tap_enc_licon_1d, yc - tap_h / 2,
                     x_l + width - ti - lay.tap_enc_licon_1d, yc + tap_h / 2)
        dv.cut_array(cv, "mcon", lay.mcon, lay.mcon_space, x_l + 0.1, yc - tap_h / 2,
                     x_l + width - 0.1, yc + tap_h / 2)
        cv.rect("met1", x_l, yc - 0.2, x_l + width, yc + 0.2)
    cv.rect("nwell", x_l, nw_bot, x_l + width, y_vdd + tap_h / 2 + lay.nwell_enc_ntap)

    def m1_stub(x, y0, y1, w=0.23):
        cv.rect("met1", x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))

    # vss: nMOS c2 column down to the rail; read-port vss column jogs to it
    m1_stub(c[2], _cy(P["pd_q"]["sd1"]), y_vss)
    rv = r_cols[2]
    ry = y_r_top - wr / 2
    cv.rect("met1", rv - 0.115, ry - 0.115, c[2] + 0.115, ry + 0.115)
    # vdd_cell: pMOS middle column up to the top rail
    m1_stub(c[2], _cy(P["pu_q"]["sd1"]), y_vdd)
    # q and qb: met2 verticals at c1 / c3 from the nMOS column to the pMOS column (q also
    # down to rd_drv's gate head)
    yn, yp = _cy(P["pd_q"]["sd0"]), y_p + wp / 2
    y_rh = _cy(r_pad)
    for x in (c[1], c[3]):
        via12(cv, x, yn)
        via12(cv, x, yp)
    via12(cv, c[1], y_rh)
    cv.rect("met2", c[1] - 0.07, y_rh, c[1] + 0.07, yp)
    cv.rect("met2", c[3] - 0.07, yn, c[3] + 0.07, yp)
    # cross links: q (gate of pd_qb, nMOS head) -> c1 in the N band;
    #              qb (gate of pu_q, pMOS head) -> c3 in the P band
    gq = P["pd_qb"]["gx"]
    gqb = P["pu_q"]["gx"]
    y_nb = _cy(P["pd_qb"]["g"])
    y_pb = _cy(P["pu_q"]["g"])
    via12(cv, gq, y_nb)
    via12(cv, gqb, y_pb)
    cv.rect("met2", c[1], y_nb - 0.07, gq, y_nb + 0.07)
    cv.rect("met2", gqb, y_pb - 0.07, c[3], y_pb + 0.07)
    # wordlines on met3: wwl through the N band (gates of pg_q, pg_qb), rwl through the read heads
    y_wwl = y_nb
    y_rwl = y_rh
    for n in ("pg_q", "pg_qb"):
        dv.via_stack(cv, P[n]["gx"], y_wwl, "met1", "met3")
    dv.via_stack(cv, P["rd_acc"]["gx"], y_rwl, "met1", "met3")
    for y in (y_wwl, y_rwl):
        cv.rect("met3", x_l, y - 0.15, x_l + width, y + 0.15)
    # bitlines: met2 lanes over the full height; wbl and wblb from their columns
    y0, y1 = y_vss, y_vdd
    lane = {"wbl": lane_wbl, "rbl": r_cols[0], "wblb": c[4]}
    for n, x in lane.items():
        cv.rect("met2", x - 0.07, y0, x + 0.07, y1)
    via12(cv, c[4], yn)
    via12(cv, r_cols[0], ry)
    cv.rect("met1", lane_wbl - 0.115, yn - 0.115, c[0] + 0.115, yn + 0.115)
    via12(cv, lane_wbl, yn)
    # ports, in the netlist's order (Magic keeps the label order): label + pin shape
    yt = y1 - 0.3
    at = {"wwl": ("met3", x_l + 0.2, y_wwl), "wbl": ("met2", lane["wbl"], yt), "wblb": ("met2", lane["wblb"], yt),
          "rwl": ("met3", x_l + 0.2, y_rwl), "rbl": ("met2", lane["rbl"], yt),
          "vdd_cell": ("met1", x_l + 0.2, y_vdd), "vss": ("met1", x_l + 0.2, y_vss)}
    for n in subs["sram8t"][0]:
        layer, x, y = at[n]
        cv.label(layer, n, x, y, pin_box=(x - 0.07, y - 0.07, x + 0.07, y + 0.07))
    cv.rect("boundary", x_l, y_vss, x_l + width, y_vdd)
    return CellDrawn(cv, width, y_vdd - y_vss, lane, {"wwl": y_wwl, "rwl": y_rwl},
                     {"vss": y_vss, "vdd_cell": y_vdd}, x_l, P)


def write_cell_gds(kit, text: str, out_gds: Path) -> CellDrawn:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cd = draw_cell(kit, text, lib)
    lib.add(cd.canvas.cell)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out_gds))
    return cd


# ------------------------------------------------------------------ the array
@dataclass
class ArrayDrawn:
    canvas: Canvas
    words: int
    bits: int
    bbox: tuple                 # the cells' box (without the pin stubs and straps)
    wl_at: dict                 # wordline net -> (x of its left end, y), met3
    bl_at: dict                 # bitline net -> (x, y of its bottom end), met2
    supply_at: dict             # 'vss' / 'vdd_cell' -> (x, y0, y1) met2 strap


def array_name(words: int, bits: int) -> str:
    return f"sram_array_{words}x{bits}"


def draw_array(kit, text: str, words: int, bits: int, lib: gdstk.Library, cell: CellDrawn | None = None) -> ArrayDrawn:
    """words rows x bits columns of sram8t; odd rows mirrored about their bottom edge, so two
    rows share one vss rail and tap strip (even-odd) or one vdd_cell rail, n-well and tap strip
    (odd-even).  Wordlines leave on met3 at the left edge, bitlines on met2 at the bottom; a met2
    strap per supply at the right edge ties every rail."""
    lay = kit.layout
    cell = cell or draw_cell(kit, text, lib)
    if cell.canvas.cell not in lib.cells:
        lib.add(cell.canvas.cell)
    cv = Canvas(lay, array_name(words, bits), lib)
    px, py = cell.pitch_x, cell.pitch_y
    # cell boundary (x_l, y_vss) .. (x_l + px, y_vdd)
    xl = cell.x_left
    y_vss, y_vdd = cell.rails["vss"], cell.rails["vdd_cell"]
    for r in range(words):
        mirror = r % 2 == 1
        for k in range(bits):
            x = k * px - xl
            if mirror:
                cv.place(cell.canvas, x, r * py + y_vdd, mirror_x=True)
            else:
                cv.place(cell.canvas, x, r * py - y_vss)
    W, H = bits * px, words * py

    def ymap(r, y):
        return (r * py + y_vdd - y) if r % 2 else (r * py - y_vss + y)

    wl_at, bl_at = {}, {}
    # wordline stubs to the left (met3), bitline stubs below (met2)
    for r in range(words):
        for n in ("wwl", "rwl"):
            y = ymap(r, cell.wordlines[n])
            cv.rect("met3", -1.0, y - 0.15, 0.2, y + 0.15)
            wl_at[f"{n}{r}"] = (-1.0, y)
    for k in range(bits):
        for n in ("wbl", "wblb", "rbl"):
            x = k * px - xl + cell.lanes[n]
            cv.rect("met2", x - 0.07, -1.0, x + 0.07, 0.2)
            bl_at[f"{n}{k}"] = (x, -1.0)
    # supply straps (met2) at the right edge, every rail extended to them on met1
    sx = {"vss": W + 0.6, "vdd_cell": W + 1.4}
    for r in range(words + 1):
        y = r * py
        # rail at the boundary between row r-1 and row r: vss if r is even, vdd_cell if odd
        net = "vss" if r % 2 == 0 else "vdd_cell"
        cv.rect("met1", W - 0.2, y - 0.2, sx[net] + 0.2, y + 0.2)
        via12(cv, sx[net], y)
    supply_at = {}
    for net, x in sx.items():
        ys = [r * py for r in range(words + 1) if (r % 2 == 0) == (net == "vss")]
        cv.rect("met2", x - 0.1, min(ys), x + 0.1, max(ys))
        supply_at[net] = (x, min(ys), max(ys))
    return ArrayDrawn(cv, words, bits, (0.0, 0.0, W, H), wl_at, bl_at, supply_at)


def array_ports(words: int, bits: int) -> list[str]:
    return [f"{n}{r}" for r in range(words) for n in ("wwl", "rwl")] + \
        [f"{n}{k}" for k in range(bits) for n in ("wbl", "wblb", "rbl")] + ["vdd_cell", "vss"]


def label_array_pins(ad: ArrayDrawn):
    """The array alone as a block: a label and pin shape on every port (netlist order)."""
    cv = ad.canvas
    for n in array_ports(ad.words, ad.bits):
        if n in ad.wl_at:
            x, y = ad.wl_at[n]
            cv.label("met3", n, x + 0.15, y, pin_box=(x, y - 0.15, x + 0.3, y + 0.15))
        elif n in ad.bl_at:
            x, y = ad.bl_at[n]
            cv.label("met2", n, x, y + 0.15, pin_box=(x - 0.07, y, x + 0.07, y + 0.3))
        else:
            x, y0, y1 = ad.supply_at[n]
            cv.label("met2", n, x, y0 + 0.3, pin_box=(x - 0.1, y0 + 0.15, x + 0.1, y0 + 0.45))


def write_array_gds(kit, text: str, words: int, bits: int, out_gds: Path) -> ArrayDrawn:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    ad = draw_array(kit, text, words, bits, lib)
    label_array_pins(ad)
    x0, y0, x1, y1 = ad.canvas.bbox()
    ad.canvas.rect("boundary", x0, y0, x1, y1)
    lib.add(ad.canvas.cell)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out_gds))
    return ad
