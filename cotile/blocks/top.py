"""The subsystem netlist `top` (templates/top.sp.j2): the 8T trim store and the oscillator,
the store's dout[7:0] wired to the oscillator's code0..code7.

The subcircuits it instantiates (`store_<words>x16`, `osc`) come from the netlists the bench
includes beside it, so one `top` serves every view: schematic store + bench-view oscillator,
or the extracted store + the extracted oscillator (the PEX netlists keep the ports)."""
from __future__ import annotations

from ..analysis.sram import check_organisation
from .netlist import _env

BITS = 16          # the word: code N in bits 0..7, ~N in bits 8..15 (docs/store.md)


def osc_code_nets(top_text: str) -> list[str]:
    """The trim-bus net on each of the oscillator's code pins 0..7, read from the `Xosc` line of
    a `top` netlist (the netlist a bench ran, so its wiring, whatever it is).  Raises if the line
    is not there once or not in the oscillator's pin order (vdd vss en code0..7 out)."""
    lines = [ln.split() for ln in top_text.splitlines() if ln.startswith("Xosc ")]
    if len(lines) != 1 or len(lines[0]) != 14 or lines[0][1:4] != ["vdd", "vss", "en"] or lines[0][-1] != "osc":
        raise ValueError(f"top netlist: expected one line 'Xosc vdd vss en <8 code nets> out osc', found {lines}")
    return lines[0][4:12]


def render_top(kit, words: int = 16) -> str:
    abits = check_organisation(words, BITS)
    head = f"* cotile subsystem netlist for {kit.name} (store {words} x {BITS} + oscillator), generated; do not edit\n"
    return head + _env().get_template("top.sp.j2").render(kit=kit, abits=abits, store=f"store_{words}x{BITS}")
