"""Planted faults as patches: deliberate test bugs, each applied to a COPY of a file the product
generated (a netlist, the store's Verilog view) in a scratch folder.  The product's netlister and
layout drawers have no fault switch; only the fault runners (cotile/faults.py, the store's and
the top bench's fault decks, cotile/signoff/faults.py, the tests) call these patches.

Each patch is a small edit function, text -> text, whose docstring starts with DELIBERATE TEST
BUG.  `Patch.apply` writes the banner (the same words, the fault's name and what it breaks) as
the first lines of the copy, so a patched file is never mistaken for the product's.  Every edit
names the text it expects and how many times (`sub`, `subckt`): when that text is not there, or
is there more or fewer times, the patch raises PatchError.  A patch that no longer applies stops
the fault run; it never passes as a copy that changed nothing.

Layout faults edit a drawn GDS copy (cotile/signoff/faults.py, same PatchError); the layout of
msb_unit_half is drawn from a netlist copy patched here.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

BANNER = "DELIBERATE TEST BUG"


class PatchError(RuntimeError):
    """A planted fault's patch does not apply to the text it was given (the text moved on)."""


@dataclass(frozen=True)
class Patch:
    name: str
    what: str                       # the bug in one line, as the banner prints it
    edit: Callable[..., str]        # edit(text, **params) -> patched text (raises PatchError)
    comment: str = "*"              # the file's comment leader: '*' SPICE, '//' Verilog

    def banner(self) -> str:
        c = self.comment
        return (f"{c} {BANNER} (planted fault {self.name}): {self.what}.\n"
                f"{c} A scratch copy of a generated file, patched by cotile/fault_patches.py for a test "
                "that must catch it; never signed off, never shipped.\n")

    def apply(self, text: str, **params) -> str:
        new = self.edit(text, **params)
        if new == text:
            raise PatchError(f"{self.name}: the patch changed nothing")
        return self.banner() + new

    def apply_file(self, src: Path, dst: Path, **params) -> Path:
        """dst = the patched copy of src (src is read, never written)."""
        if Path(src).resolve() == Path(dst).resolve():
            raise PatchError(f"{self.name}: refusing to patch {src} in place (patch a copy)")
        text = self.apply(Path(src).read_text(), **params)
        dst = Path(dst)
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_text(text)
        return dst


def is_patched(text: str, name: str) -> bool:
    """True when text starts with the banner of fault `name` (a patched copy)."""
    return bool(re.match(rf"\S+ {BANNER} \(planted fault {re.escape(name)}\)", text))


# ------------------------------------------------------------------ edit helpers
def sub(text: str, pattern: str, repl, what: str, count: int = 1, flags: int = re.M) -> str:
    """re.sub that must match exactly `count` times, else PatchError."""
    new, n = re.subn(pattern, repl, text, flags=flags)
    if n != count:
        raise PatchError(f"{what}: expected {count} match(es) of {pattern!r}, found {n}")
    return new


def subckt(text: str, name: str) -> re.Match:
    """The one `.subckt name ... .ends name` block of a SPICE text (continuation lines included)."""
    found = list(re.finditer(rf"^\.subckt {re.escape(name)}\b.*?^\.ends {re.escape(name)}\b[^\n]*",
                             text, re.S | re.M))
    if len(found) != 1:
        raise PatchError(f".subckt {name}: expected once, found {len(found)} times")
    return found[0]


def in_subckt(text: str, name: str, fn: Callable[[str], str]) -> str:
    """text with the block of .subckt `name` replaced by fn(block)."""
    m = subckt(text, name)
    return text[:m.start()] + fn(m.group(0)) + text[m.end():]


def scale_param(line: str, key: str, factor: float) -> str:
    """The instance line with its parameter `key` (W, L: any case) times factor; the number keeps
    its unit suffix (sg13g2 writes 1.34u) and is printed to 6 significant digits."""
    def one(m):
        return f"{m.group(1)}{float(m.group(2)) * factor:.6g}{m.group(3)}"
    return sub(line, rf"(\b{key}=)([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)", one,
               f"parameter {key} of '{line.strip()}'", flags=re.I)


def param(line: str, key: str) -> float:
    """The number of parameter `key` (any case) on an instance line (unit suffix dropped)."""
    m = re.findall(rf"\b{key}=([0-9.]+(?:[eE][+-]?[0-9]+)?)", line, re.I)
    if len(m) != 1:
        raise PatchError(f"parameter {key} of '{line.strip()}': expected once, found {len(m)}")
    return float(m[0])


def instance_line(block: str, inst: str) -> str:
    lines = [ln for ln in block.splitlines() if ln.split()[:1] == [inst]]
    if len(lines) != 1:
        raise PatchError(f"instance {inst}: expected one line, found {len(lines)}")
    return lines[0]


def scale_device(text: str, sub_name: str, inst: str, key: str, factor: float) -> str:
    """Instance `inst` of .subckt `sub_name` with parameter `key` times factor."""
    def fn(block):
        line = instance_line(block, inst)
        return block.replace(line, scale_param(line, key, factor), 1)
    return in_subckt(text, sub_name, fn)


def swap_ports(text: str, sub_name: str, a: str, b: str) -> str:
    """The .subckt line of `sub_name` with ports a and b trading places (body unchanged)."""
    def fn(block):
        head = re.match(r"\.subckt [^\n]*(?:\n\+[^\n]*)*", block).group(0)
        tokens = head.replace("\n+", " ").split()
        if tokens.count(a) != 1 or tokens.count(b) != 1:
            raise PatchError(f".subckt {sub_name}: ports {a} and {b} must each be there once: {tokens}")
        i, j = tokens.index(a), tokens.index(b)
        tokens[i], tokens[j] = b, a
        return " ".join(tokens) + block[len(head):]
    return in_subckt(text, sub_name, fn)


# ------------------------------------------------------------------ the oscillator's faults
def _ota_input_double_w(text: str, **_) -> str:
    """DELIBERATE TEST BUG: the comparator's V_CAP input device M1 (Xm1 of .subckt ota) at
    twice its W.  Caught by the offset check (cotile/faults.py)."""
    return scale_device(text, "ota", "Xm1", "w", 2.0)


def _ota_output_stuck(text: str, **_) -> str:
    """DELIBERATE TEST BUG: the OTA's output shorted to the supply by 1 ohm (a comparator stuck
    at a rail).  Caught by the OTA gain check."""
    def fn(block):
        line = instance_line(block, "Xm7")
        return block.replace(line, line + "\n* DELIBERATE TEST BUG (ota_output_stuck): out shorted to vdd"
                                          "\nRstuck out vdd 1", 1)
    return in_subckt(text, "ota", fn)


def _ota_output_leak(text: str, design=None, **_) -> str:
    """DELIBERATE TEST BUG: a resistor from the OTA's output to ground that draws 5/6 of the
    second stage's current at the switching point: at out = VDD/2 it takes VDD/2 / R =
    (5/6) k_m7 I_unit, so R = 1.2 (VDD/2) / (k_m7 I_unit) (the design's figures).  The output
    still crosses VDD/2, at low gain; caught by the OTA gain check alone."""
    if design is None:
        raise PatchError("ota_output_leak: the leak is sized from the design (pass design=)")
    r = 1.2 * design.vdd / 2 / (design.k_m7 * design.i_unit)

    def fn(block):
        line = instance_line(block, "Xm7")
        return block.replace(line, line + "\n* DELIBERATE TEST BUG (ota_output_leak): out leaks to vss, 5/6 of "
                                          f"M7's current at VDD/2\nRleak out vss {r:.4g}", 1)
    return in_subckt(text, "ota", fn)


MSB_UNIT = "Xb7u0"          # unit 0 of bit 7 (the MSB segment), netlist._ladder_helpers' names


def _msb_unit_half(text: str, **_) -> str:
    """DELIBERATE TEST BUG: unit 0 of the MSB segment (Xb7u0, signed-off view) drawn at half
    length: it becomes ladder_unit_half, a copy of ladder_unit with both strips' L halved.
    Caught by the ladder monotonicity check and the calibrated error."""
    unit = subckt(text, "ladder_unit").group(0)
    half = "\n".join(scale_param(ln, "l", 0.5) if ln.split()[:1] and ln[0] in "Xx" else ln
                     for ln in unit.splitlines()).replace("ladder_unit", "ladder_unit_half")
    if half.count("_half") != 2 or "ladder_unit_half" in text:
        raise PatchError("msb_unit_half: ladder_unit must hold two strips and no ladder_unit_half yet")
    text = sub(text, rf"^({MSB_UNIT} \S+ \S+ \S+) ladder_unit$", r"\1 ladder_unit_half", f"instance {MSB_UNIT}")
    return text.replace(unit, unit + "\n\n* DELIBERATE TEST BUG (msb_unit_half): a unit at half length\n" + half, 1)


def _msb_unit_half_bench(text: str, **_) -> str:
    """DELIBERATE TEST BUG: the same unit in the bench view, where bit 7's 32 units are one
    strip per flavour (Xb7_neg, Xb7_pos of .subckt rref): each strip shorter by half of
    ladder_unit's strip of its flavour (the netlist's lengths, printed to 4 digits there)."""
    unit = subckt(text, "ladder_unit").group(0)
    l_unit = {k: param(instance_line(unit, f"X{k}"), "l") for k in ("neg", "pos")}

    def fn(block):
        for k, l in l_unit.items():
            line = instance_line(block, f"Xb7_{k}")
            old = param(line, "l")
            block = block.replace(line, scale_param(line, "l", (old - l / 2) / old), 1)
        return block
    return in_subckt(text, "rref", fn)


OTA_INPUT_DOUBLE_W = Patch("ota_input_double_w", "comparator input device M1 (V_CAP side) at twice its W",
                           _ota_input_double_w)
OTA_OUTPUT_STUCK = Patch("ota_output_stuck", "OTA output shorted to the supply (stuck at a rail)", _ota_output_stuck)
OTA_OUTPUT_LEAK = Patch("ota_output_leak", "OTA output leaking to ground, 5/6 of M7's current at VDD/2 (low gain)",
                        _ota_output_leak)
MSB_UNIT_HALF = Patch("msb_unit_half", f"MSB ladder unit {MSB_UNIT} at half length (signed-off view)", _msb_unit_half)
MSB_UNIT_HALF_BENCH = Patch("msb_unit_half", f"MSB ladder unit {MSB_UNIT} at half length (bench view: "
                            "bit 7's merged strips shortened by half a unit)", _msb_unit_half_bench)

# the oscillator's netlist files (netlist.write_netlists) each fault patches; the others
# (front.sp, osc_split.sp, osc_noise.sp) hold no device of the ota or the ladder and are copied as they are
OSC = {"ota_input_double_w": {"osc.sp": OTA_INPUT_DOUBLE_W, "osc_bench.sp": OTA_INPUT_DOUBLE_W},
       "msb_unit_half": {"osc.sp": MSB_UNIT_HALF, "osc_bench.sp": MSB_UNIT_HALF_BENCH},
       "ota_output_stuck": {"osc.sp": OTA_OUTPUT_STUCK, "osc_bench.sp": OTA_OUTPUT_STUCK},
       "ota_output_leak": {"osc.sp": OTA_OUTPUT_LEAK, "osc_bench.sp": OTA_OUTPUT_LEAK}}


# ------------------------------------------------------------------ the store's fault
def _open_rwl(text: str, row: int = None, bit: int = None, **_) -> str:
    """DELIBERATE TEST BUG: the read wordline open in one cell of the store's array: cell
    Xc<row>_<bit> becomes sram8t_open_rwl, a copy of sram8t whose read access gate sits on its
    own node rwl_open, held by 1 Tohm to vss (the open node defined for the simulator) instead
    of rwl.  Caught by the pattern test (a 1 written there reads 0)."""
    if row is None or bit is None:
        raise PatchError("open_rwl: name the cell (row=, bit=)")
    cell = subckt(text, "sram8t").group(0)
    body = "\n".join(ln for ln in cell.splitlines() if not ln.startswith("*"))
    body = sub(body, r"^(Xrd_acc \S+ )rwl ", r"\1rwl_open ", "the read access gate of sram8t")
    body = sub(body, r"^\.ends sram8t$", "Ropen rwl_open vss 1e12\n.ends sram8t", "the end of sram8t")
    body = body.replace("sram8t", "sram8t_open_rwl")
    text = sub(text, rf"^(Xc{row}_{bit} .*) sram8t$", r"\1 sram8t_open_rwl", f"cell Xc{row}_{bit} of the array")
    return text.replace(cell, cell + "\n\n* DELIBERATE TEST BUG (open_rwl): sram8t with its read access gate on rwl_open, not rwl\n"
                        "* (the read wordline open; 1 Tohm to vss defines the open node for the simulator)\n"
                        + body, 1)


OPEN_RWL = Patch("open_rwl", "the read wordline open in one cell of the store's array", _open_rwl)
OPEN_RWL_BIT = 5        # where the store's fault runs plant it: bit 5 of the array's last word


def _open_rwl_verilog(text: str, **_) -> str:
    """DELIBERATE TEST BUG: the store's Verilog view (views/store.v) with the read port of word
    WORDS-1, bit 5 never conducting (the open read wordline of OPEN_RWL); the pattern bench
    tests/cases/store_tb.v must read errors."""
    return sub(text, r"^endmodule$",
               "    // DELIBERATE TEST BUG (open_rwl): word WORDS-1, bit 5 always reads 0\n"
               "    always @(*) if (le && re && a == WORDS-1) dout[5] = 1'b0;\nendmodule", "endmodule of the store model")


OPEN_RWL_VERILOG = Patch("open_rwl", "word WORDS-1, bit 5 of the store model always reads 0", _open_rwl_verilog,
                         comment="//")


# ------------------------------------------------------------------ the subsystem's fault
def _code_swap_msb(text: str, **_) -> str:
    """DELIBERATE TEST BUG: the two most significant trim-bus wires crossed between the store
    and the ladder in `top` (the oscillator's code6 pin on code7 and code7 on code6): a routing
    error the store's own pattern test cannot see.  Caught by the top bench's bit check and
    its frequency check."""
    return sub(text, r"^(Xosc vdd vss en (?:\S+ ){6})code6 code7 ", r"\1code7 code6 ", "the Xosc line of top")


CODE_SWAP_MSB = Patch("code_swap_msb", "dout6 -> code7, dout7 -> code6 (trim-bus wires crossed)", _code_swap_msb)
