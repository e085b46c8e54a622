"""SkyWater SKY130 (sky130A under $PDK_ROOT): every fact the compiler uses.

Facts verified on this machine with ngspice 45 (re-checked by tests/test_kit_facts.py):
- libs.tech/combined/sky130.lib.spice loads in about 3 s and sets `.option scale=1u`:
  sizes are written W=1 L=0.5 (W=1u fails with "could not find a valid modelname").
  Bins: L 0.15..20.2 um, W >= 0.42 um.
- `m=` parallels a device only on a direct instance of a kit subcircuit; `mult=` only
  scales the mismatch sigma.  We never put m= on our own subcircuits.
- Corners: the sections `sf` and `fs` are the reverse of the library header.  Id at
  |Vgs|=|Vds|=1.8 V, W/L=1/0.5: section `sf` gives nfet +6.5 %, pfet -13.4 % (fast n,
  slow p); section `fs` gives nfet -6.4 %, pfet +14.4 % (slow n, fast p).  The corner
  names used here say what the corner does: snfp -> section fs, fnsp -> section sf.
- res_xhigh_po: 2580 ohm per drawn square at w=0.35 (L=50, heads included).  Its body
  is a voltage-dependent expression, so ngspice turns it into a behavioural element
  and drops the card's tc1 = -1.47e-3 - 5e-7 rs = -2.47e-3, tc2 = 2.7e-6 (tnom 25):
  simulated TC is 0 ppm/C.  res_high_po_0p35: 355 ohm/sq, +483 ppm/C (honoured).
- cap_mim_m3_1: C = 2.0 fF/um^2 (W+0.15)(L+0.15), no TC.
- nfet_01v8: n 1.51, I_S 1.15 uA per square, Vth 0.52 V (L=4); pfet_01v8: n 1.59,
  I_S 0.28 uA per square, |Vth| 0.95 V (L=4) (tt, 27 C).
- Mismatch: sections *_mm (MC_MM_SWITCH=1, AGAUSS per instance); process: section mc.
  `setseed N` then `mc_source` (or `.options seed=N`) is reproducible.

Engineering decision on the resistor TC (written in docs/decisions.md): the physical
xhigh_po has the card's negative TC; its loss in ngspice is a simulator artefact of the
voltage-coefficient expression.  Benches therefore run with tc_mode='card' by default:
a copy of the combined library in the build folder whose xhigh_po body carries the
card's own tc1/tc2 through `temper`.  tc_mode='model' runs the kit as shipped; the
datasheet shows both.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from .base import Kit, KitError, MosFacts, ResFacts, pdk_root

XHIGH_BODY = "rbody t1 t2 resbody r = {rbody*"
XHIGH_BODY_CARD_TC = ("rbody t1 t2 resbody r = {rbody*(1+(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)"
                      "*(temper-25)+2.7e-6*(temper-25)**2)*")


class SKY130(Kit):
    def __init__(self):
        super().__init__(
            name="sky130",
            vdd_nom=1.8,
            corners=("tt", "ss", "ff", "snfp", "fnsp"),
            corner_meaning={"tt": "typical", "ss": "slow n, slow p", "ff": "fast n, fast p",
                            "snfp": "slow n, fast p (section fs)", "fnsp": "fast n, slow p (section sf)"},
            nfet_facts=MosFacts(n=1.51, i_sq=1.15e-6, vth=0.52, cox=8.4e-15),
            pfet_facts=MosFacts(n=1.59, i_sq=0.28e-6, vth=0.95, cox=8.4e-15),
            # card-TC figures for xhigh_po (see module docstring); pitch = width + 1.24 um
            # (p.poly spacing with the implant enclosures, to be confirmed by the layout issue)
            res_neg=ResFacts(device="sky130_fd_pr__res_xhigh_po_0p35", width=0.35, r_sq=2580.0,
                             tc1_ppm=-2470.0, pitch=0.35 + 1.24),
            res_pos=ResFacts(device="sky130_fd_pr__res_high_po_0p35", width=0.35, r_sq=355.0,
                             tc1_ppm=483.0, pitch=0.35 + 1.24),
            cap_density=2.0,
            lmin=0.15,
            wmin=0.42,
        )
        self.stdcell_spice = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        self.supply_pins = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
        self.cells = {
            "inv": ("sky130_fd_sc_hd__inv_1", {"a": "A", "y": "Y"}),
            "buf_out": ("sky130_fd_sc_hd__buf_2", {"a": "A", "y": "X"}),
            "and2": ("sky130_fd_sc_hd__and2_1", {"a": "A", "b": "B", "y": "X"}),
            "or2": ("sky130_fd_sc_hd__or2_1", {"a": "A", "b": "B", "y": "X"}),
            "nor2": ("sky130_fd_sc_hd__nor2_1", {"a": "A", "b": "B", "y": "Y"}),
            "nand2": ("sky130_fd_sc_hd__nand2_1", {"a": "A", "b": "B", "y": "Y"}),
            "dffr": ("sky130_fd_sc_hd__dfrbp_1", {"d": "D", "clk": "CLK", "rst_n": "RESET_B", "q": "Q", "qn": "Q_N"}),
            "latch_n": ("sky130_fd_sc_hd__dlxtn_1", {"d": "D", "gate_n": "GATE_N", "q": "Q"}),
        }
        self.tc_modes = ("card", "model")
        self.cell_area = 3.75 * 2.72          # sky130_fd_sc_hd unit site x height, um^2 (x ~3 per cell)
        self.switch_stack = 1                 # nfet_01v8 off-current is pA: one switch is enough
        self.ladder_sw_w, self.ladder_sw_l = 1.0, 0.5
        self.dis_sw_w, self.dis_sw_l, self.dis_stack = 0.42, 0.5, 1
        # shortest negative-TC strip in a unit (squares): keeps both flavours in every unit
        self.res_neg_min_squares = 2
        # charge tolerance for transient-noise runs: the default bench tolerance works with trnoise
        self.trnoise_chgtol = 1e-18
        # trnoise step of the jitter bench: white to 25 MHz, well past the comparator bandwidth
        self.trnoise_step = 20e-9
        self.nfet_name = "sky130_fd_pr__nfet_01v8"
        self._lib_copy = None

    def fmt_len(self, um: float) -> str:
        return f"{um:.4g}"

    def nfet(self, name, d, g, s, b, w, l, m=1):
        return f"X{name} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8 W={self.fmt_len(w)} L={self.fmt_len(l)} nf=1 m={m}"

    def pfet(self, name, d, g, s, b, w, l, m=1):
        return f"X{name} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8 W={self.fmt_len(w)} L={self.fmt_len(l)} nf=1 m={m}"

    def resistor(self, name, kind, a, b, body, l):
        f = self.res_neg if kind == "neg" else self.res_pos
        return f"X{name} {a} {b} {body} {f.device} L={self.fmt_len(l)}"

    def mimcap(self, name, top, bot, w, l):
        return f"X{name} {top} {bot} sky130_fd_pr__cap_mim_m3_1 W={self.fmt_len(w)} L={self.fmt_len(l)}"

    def cap_value(self, w, l):
        """C of cap_mim_m3_1 as the model computes it (fF)."""
        return self.cap_density * (w + 0.15) * (l + 0.15)

    def cap_side_for(self, c_farad):
        return (c_farad * 1e15 / self.cap_density) ** 0.5 - 0.15

    _section = {"tt": "tt", "ss": "ss", "ff": "ff", "snfp": "fs", "fnsp": "sf"}

    def model_lines(self, corner: str, mc: bool = False, tc_mode: str = "card", build=None):
        if corner not in self._section:
            raise KitError(f"unknown sky130 corner {corner}: use one of {', '.join(self._section)}")
        sec = self._section[corner] + ("_mm" if mc else "")
        lib = self.library(tc_mode, build)
        return [f".lib {lib} {sec}", f".include {self.stdcell_path()}"]

    def library(self, tc_mode: str, build=None) -> Path:
        """The combined library: the kit's own (tc_mode='model') or the build copy with the
        xhigh_po card TC restored (tc_mode='card')."""
        kit_lib = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
        if tc_mode == "model":
            return kit_lib
        if tc_mode != "card":
            raise KitError(f"unknown tc_mode {tc_mode}: use card or model")
        if build is None:
            raise KitError("tc_mode=card needs the build folder for the library copy")
        return card_tc_library(Path(build))


def card_tc_library(build: Path) -> Path:
    """Copy libs.tech/combined into build/pdk/sky130A (libs.ref linked beside it, since the
    library includes ../../../libs.ref) and restore the xhigh_po card TC in the copy."""
    src = pdk_root() / "sky130A/libs.tech/combined"
    root = build / "pdk" / "sky130A"
    dst = root / "libs.tech" / "combined"
    marker = dst / ".cotile_card_tc"
    if marker.exists():
        return dst / "sky130.lib.spice"
    tmp = root / "libs.tech" / "combined.tmp"
    if tmp.exists():
        shutil.rmtree(tmp)
    tmp.parent.mkdir(parents=True, exist_ok=True)
    shutil.copytree(src, tmp)
    res = tmp / "continuous" / "models_resistors.spice"
    text = res.read_text()
    if text.count(XHIGH_BODY) != 1:
        raise KitError("sky130 models_resistors.spice changed: the xhigh_po body line was not found once")
    res.write_text(text.replace(XHIGH_BODY, XHIGH_BODY_CARD_TC))
    ref = root / "libs.ref"
    if not ref.exists():
        ref.symlink_to(pdk_root() / "sky130A/libs.ref")
    if dst.exists():
        shutil.rmtree(dst)
    tmp.replace(dst)
    marker.write_text("xhigh_po body TC from the model card, applied through temper\n")
    return dst / "sky130.lib.spice"


KIT = SKY130()
