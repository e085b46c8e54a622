"""The netlister: jinja2 templates (one per block, in templates/) -> SPICE subcircuits.

Blocks: ladder_unit, rref (fixed string + 8-bit ladder), ptat (bias with start-up and
power-down), ota (two-stage comparator), osc (the whole oscillator).  Every size
comes from the `Design` of cotile.analysis.design; every device line from the kit.
"""
from __future__ import annotations

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
BLOCK_ORDER = ("ladder_unit", "rref", "ptat", "ota")

# supplies of the bench variant that splits the current per block
SPLIT_SUPPLIES = ("ptat", "iref", "icap", "ota", "logic", "out")


def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, trim_blocks=False,
                              keep_trailing_newline=True)


def _ladder_helpers(kit, d, merge: dict | None = None):
    """Node names and instance lines of the binary ladder (see rref.sp.j2).

    merge: None for the signed-off view (every 80 kOhm unit its own ladder_unit, as drawn
    and as LVS sees it).  For the bench view, {'neg': (ohm_per_sq, heads_ohm), 'pos': (...)}
    at 27 C from the resistor-unit sweep: a run of n units in series between two taps is
    simulated as one strip per flavour of length n L + (n - 1) H W / R_sq, which keeps the
    n - 1 head pairs it no longer has (R = H + R_sq L / W, fitted per flavour).  Same
    devices, same squares, same mismatch statistics of the body (sigma ~ 1/sqrt(W L));
    the error against the unit view is measured by the ladder_views bench."""
    def unit_line(name, a, z):
        return f"{name} {a} {z} vss ladder_unit"

    def merged_pair(name, a, z, n):
        """One neg + one pos strip standing for n units in series."""
        lines, mid = [], f"{name}_mid"
        for kind, l_unit, node_a, node_z in (("neg", d.unit_neg_l, a, mid), ("pos", d.unit_pos_l, mid, z)):
            r_sq, heads = merge[kind]
            width = (kit.res_neg if kind == "neg" else kit.res_pos).width
            length = n * l_unit + (n - 1) * heads * width / r_sq
            lines.append(kit.resistor(f"{name}_{kind}", kind, node_a, node_z, "vss", round(length, 3)))
        return lines

    def fixed_string():
        if merge:
            return merged_pair("fix", "vref", "n0", 31)
        return [f"Xfix{u} {'vref' if u == 0 else 'f%d' % u} {'n0' if u == 30 else 'f%d' % (u + 1)} vss ladder_unit"
                for u in range(31)]
    def seg_top(b):
        return "n%d" % (7 - b)

    def seg_bot(b):
        return "vss" if b == 0 else "n%d" % (8 - b)

    def segment(b):
        top, end = seg_top(b), "s%d_end" % b
        if b <= 2:
            n_par = 2 ** (2 - b)
            return [unit_line(f"Xb{b}u{u}", top, end) for u in range(n_par)]
        n_ser = 2 ** (b - 2)
        if merge:
            return merged_pair(f"b{b}", top, end, n_ser)
        nodes = [top] + [f"b{b}m{u}" for u in range(1, n_ser)] + [end]
        return [unit_line(f"Xb{b}u{u}", nodes[u], nodes[u + 1]) for u in range(n_ser)]

    def switch(name, a, g, b):
        stack = d.sw_stack
        nodes = [a] + [f"{name}_{k}" for k in range(1, stack)] + [b]
        return "\n".join(kit.nfet(f"{name}_{k}", nodes[k], g, nodes[k + 1], "vss", d.sw_ladder.w, d.sw_ladder.l)
                         for k in range(stack))

    return dict(seg_top=seg_top, seg_bot=seg_bot, segment=segment, switch=switch, fixed_string=fixed_string,
                merged=bool(merge))


def render_block(kit, d, block: str, merge: dict | None = None, **extra) -> str:
    ctx = dict(kit=kit, d=d, **_ladder_helpers(kit, d, merge), **extra)
    return _env().get_template(f"{block}.sp.j2").render(**ctx)


def render_osc(kit, d, split: bool = False, noise: bool = False) -> str:
    """The oscillator subcircuit; split=True is the bench variant with one supply per block,
    noise=True the variant with the comparator's V_CAP input on a pin."""
    if noise:
        supplies = ["vdd"]

        def sup(s):
            return "vdd"
        name = "osc_noise"
    elif split:
        supplies = [f"vdd_{s}" for s in SPLIT_SUPPLIES]

        def sup(s):
            return f"vdd_{s}"
        name = "osc_split"
    else:
        supplies = ["vdd"]

        def sup(s):
            return "vdd"
        name = "osc"
    return render_block(kit, d, "osc", split=split, noise=noise, supplies=supplies, sup=sup, name=name)


def render_all(kit, d, merge: dict | None = None) -> str:
    """Every block of the oscillator, the top `osc` last.  merge=None is the signed-off view;
    with merge it is the bench view (series ladder units merged, see _ladder_helpers)."""
    view = "signed-off view" if merge is None else "bench view: series ladder units merged (not for LVS)"
    parts = [f"* cotile oscillator netlist for {kit.name} ({view}), generated from the hand design; do not edit\n"]
    parts += [render_block(kit, d, b, merge=merge) for b in BLOCK_ORDER]
    parts.append(render_osc(kit, d))
    return "\n".join(parts)


def write_netlists(kit, d, out_dir: Path, merge: dict | None = None) -> dict:
    """Write osc.sp (signed-off view), osc_bench.sp (the bench view, when `merge` is given)
    and the bench variants osc_split.sp, osc_noise.sp (which include one of the two)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = {"osc": out_dir / "osc.sp", "osc_split": out_dir / "osc_split.sp", "osc_noise": out_dir / "osc_noise.sp",
             "front": out_dir / "front.sp", "osc_bench": out_dir / "osc_bench.sp"}
    _atomic_write(paths["front"], render_block(kit, d, "front", sup=lambda s: "vdd"))
    _atomic_write(paths["osc"], render_all(kit, d))
    _atomic_write(paths["osc_bench"], render_all(kit, d, merge=merge) if merge else render_all(kit, d))
    _atomic_write(paths["osc_split"], render_osc(kit, d, split=True))
    _atomic_write(paths["osc_noise"], render_osc(kit, d, noise=True))
    return paths


def _atomic_write(path: Path, text: str) -> None:
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
