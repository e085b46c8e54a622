"""The compiled store: array (templates/sram_array.sp.j2), periphery (sram_periphery.sp.j2)
and the top `store_<words>x<bits>` (store.sp.j2), from the chosen 8T cell (sram_cell.py)."""
from __future__ import annotations

from dataclasses import dataclass

from ..analysis.sram import check_organisation, output_latch
from .netlist import _env
from .sram_cell import render_cell


@dataclass(frozen=True)
class Precharge:
    """Read-bitline precharge pMOS (um).  Minimum size: it charges one bitline (16 read-port
    drains and a sense-inverter gate, ~10 fF) to vdd_p in a few ns; it is off only while
    reading, so its own leakage never matters."""
    w: float
    l: float


def store_name(words: int, bits: int) -> str:
    return f"store_{words}x{bits}"


def render_store(kit, c, words: int = 16, bits: int = 16) -> str:
    """The whole store netlist: cell, array, periphery, top."""
    abits = check_organisation(words, bits)
    env = _env()
    pre = Precharge(w=kit.wmin * 2, l=kit.lmin)
    # address literals of row r: a<k> where bit k of r is 1, its inverse an<k> where it is 0
    literals = [[(f"a{k}" if (r >> k) & 1 else f"an{k}") for k in range(abits)] for r in range(words)]
    olatch = output_latch(kit.thick) if kit.store_latch_thick else None
    ctx = dict(kit=kit, olatch=olatch, words=words, bits=bits, abits=abits, pre=pre, literals=literals,
               decode_pins=[dict(zip("abcd", lits)) for lits in literals])
    parts = [f"* cotile 8T trim store for {kit.name}, {words} x {bits}, generated; do not edit\n",
             render_cell(kit, c),
             env.get_template("sram_array.sp.j2").render(**ctx),
             env.get_template("sram_periphery.sp.j2").render(**ctx),
             env.get_template("store.sp.j2").render(**ctx)]
    return "\n".join(parts)
