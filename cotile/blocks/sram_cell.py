"""The 8T cell netlist (templates/sram_cell.sp.j2): cell, bench half-cell, planted-fault cell."""
from __future__ import annotations

from .netlist import _env


def render_cell(kit, c, fault_open_rwl: bool = False) -> str:
    """sram8t and sram8t_half (and sram8t_open_rwl for the planted-fault scratch netlist)."""
    return _env().get_template("sram_cell.sp.j2").render(kit=kit, c=c, fault_open_rwl=fault_open_rwl)
