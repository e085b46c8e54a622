"""The 8T cell netlist (templates/sram_cell.sp.j2): cell and bench half-cell."""
from __future__ import annotations

from .netlist import _env


def render_cell(kit, c) -> str:
    """sram8t and sram8t_half."""
    return _env().get_template("sram_cell.sp.j2").render(kit=kit, c=c)
