"""IHP SG13G2 (ihp-sg13g2 0.3.0 under $PDK_ROOT): every fact the compiler uses.

Facts verified on this machine with ngspice 45 (re-checked by tests/test_kit_facts.py):
- Models are OSDI (PSP 103, r3_cmc); ngspice needs the kit's .spiceinit beside the
  deck and PDK=ihp-sg13g2 in the environment (the .spiceinit builds its paths from
  $PDK_ROOT/$PDK, and this machine exports PDK=sky130A).
- Sizes are written in metres (w=1u l=0.5u); no .option scale.
- mos_sf is slow n / fast p, mos_fs is fast n / slow p (Id at |Vgs|=|Vds|=1.2 V,
  W/L=1/0.5: n 216 vs 235.6 uA tt, p 61.1 vs 57.2 uA tt in sf), as the header says.
- rhigh: width shrinks twice in the model (subckt weff=w-0.04u and model xw=-0.04u);
  simulated 1627 ohm per drawn square at w=0.5u (sheet figure 1360), TC -2300 ppm/C.
- rppd: 257 ohm per drawn square at w=0.5u, TC about +155 ppm/C (body +170, heads
  -950 ppm/C: keep rppd segments long).
- cap_cmim: 1.5 fF/um^2 + 0.04 fF/um perimeter (10x10 um simulated 151.6 fF).
- Monte Carlo: `mos_tt_mismatch` (agauss per instance, mm_ok=1 default), process
  statistics in `mos_tt_stat`; `setseed 0` is refused, seeds start at 1, and
  `mc_source` must follow `setseed` to redraw.
"""
from __future__ import annotations

import re

from .base import Kit, KitError, MosFacts, ResFacts, ThickOxFacts, pdk_root


class SG13G2(Kit):
    def __init__(self):
        super().__init__(
            name="sg13g2",
            corners=("tt", "ss", "ff", "snfp", "fnsp"),
            corner_meaning={"tt": "typical", "ss": "slow n, slow p", "ff": "fast n, fast p",
                            "snfp": "slow n, fast p (mos_sf)", "fnsp": "fast n, slow p (mos_fs)"},
            # PSP, 27 C, tt; n from peak gm/Id, I_S at gm.n.UT/Id = 0.618 (IC = 1)
            nfet_facts=MosFacts(n=1.20, i_sq=0.75e-6, vth=0.29, cox=13e-15, avt=3.8),
            pfet_facts=MosFacts(n=1.21, i_sq=0.23e-6, vth=0.36, cox=13e-15, avt=2.4),
            res_neg=ResFacts(device="rhigh", width=0.5, r_sq=1627.0, tc1_ppm=-2300.0, pitch=0.5 + 0.6),
            res_pos=ResFacts(device="rppd", width=0.5, r_sq=257.0, tc1_ppm=155.0, pitch=0.5 + 0.6),
            cap_density=1.5,
            lmin=0.13,
            wmin=0.15,
        )
        self.stdcell_spice = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        self.supply_pins = {"VDD": "vdd", "VSS": "vss"}
        self.cells = {
            "inv": ("sg13g2_inv_1", {"a": "A", "y": "Y"}),
            "buf_out": ("sg13g2_buf_2", {"a": "A", "y": "X"}),
            "and2": ("sg13g2_and2_1", {"a": "A", "b": "B", "y": "X"}),
            "or2": ("sg13g2_or2_1", {"a": "A", "b": "B", "y": "X"}),
            "nor2": ("sg13g2_nor2_1", {"a": "A", "b": "B", "y": "Y"}),
            "nand2": ("sg13g2_nand2_1", {"a": "A", "b": "B", "y": "Y"}),
            # toggle flip-flop: D from Q_N, asynchronous reset low
            "dffr": ("sg13g2_dfrbp_1", {"d": "D", "clk": "CLK", "rst_n": "RESET_B", "q": "Q", "qn": "Q_N"}),
            # latch transparent while gate_n is low (clock-gating latch)
            "latch_n": ("sg13g2_dllrq_1", {"d": "D", "gate_n": "GATE_N", "rst_n": "RESET_B", "q": "Q"}),
        }
        self.tc_modes = ("model",)
        self.cell_area = 0.48 * 3.78 * 6       # sg13g2_stdcell site x row height x ~6 sites per cell, um^2
        # Ladder switches: the R_REF(N) nonlinearity that made the two-point trim miss is the
        # lv nMOS *gate* leakage of the on switches (thin oxide, gate at VDD), injected into the
        # ladder nodes: it grows with gate area, not with W as off-current would.  Measured with
        # the rref_dc bench, INL at code 128 against the 64/192 line, tt / ff, 37 C:
        #   W/L 1.0/0.5 x2 stacked -1.14 / -4.35 LSB; 1.0/0.5 x3 -1.60 / -5.99; 0.5/2.0 x2
        #   -2.27 / -8.15; 0.3/0.5 x2 -0.43 / -1.66; 0.15/0.3 x1 -0.10 / -0.64;
        #   0.15/0.15 x1 -0.02 / -0.09 (and +0.05 / +0.17 LSB at code 255).
        # So one minimum-area switch: R_on ~ 4 kOhm, 8 in the path ~ 0.6 % of R_REF, the same
        # for every code (2:1 selectors).
        self.switch_stack = 1
        self.ladder_sw_w, self.ladder_sw_l = 0.15, 0.15
        # lv nMOS off-current has a reverse short-channel effect (halo): it *rises* with L up to
        # ~1 um.  Measured (W = 0.15 um, Vgs = 0, Vds = 0.1 V; pA) tt 20 / ff 20 / ff 42 C:
        #   L 0.15: 1.2 / 17.7 / 51;  L 0.5: 15.9 / 270 / 709;  L 1: 24.8 / 386 / 959;
        #   L 4: 23.3 / 287 / 663   (on-resistance at Vgs 1.08 V: 4, 11, 22, 87 kOhm).
        # The shortest device is both the strongest switch and the least leaky one.
        # Discharge switch: its off-current steals I_CAP (15 nA) and its on-resistance must empty
        # C within the ~0.15 us discharge pulse.  Two 0.15/0.5 in series leaked 0.13 -> 0.34 nA
        # at ff from 20 to 42 C (T' +1.5 %) and left 0.8..2 mV on C at 1.08 V (R_on C = 31 ns:
        # the ramp start moved with VDD and T).  Two 0.15/0.15 in series: R_on C ~ 11 ns.
        self.dis_sw_w, self.dis_sw_l, self.dis_stack = 0.15, 0.15, 2
        # Custom logic (starved inverters) and power-down nMOS: the least-leaking length too.  At
        # 0.5 um the power-down nMOS on the OTA's high-impedance node leaked 0.05 -> 0.13 nA at ff
        # 20 -> 42 C and moved the comparator's switching point by +1.7 -> +4.0 mV (0.23 us of
        # delay); the one on the PTAT diode stole 0.3..0.7 nA of its 15 nA.  The logic pMOS at
        # 0.15 um too (its off-current, 85 pA at ff 42 C, is small): the faster last stage cuts the
        # standard cells' crowbar current.  ff 37 C 1.2 V: 150.7 -> 145.4 (nMOS) -> 143.9 nA (pMOS)
        self.logic_nl, self.logic_pl = 0.15, 0.15
        # thin-oxide MOS capacitors leak through the gate: the 2 x 2 um start-up capacitor at
        # VDD drew 1.9 nA (tt) and 6.3 nA (ff) at 37 C, 1.2 V; the MIM capacitor is used instead
        self.mos_cap_leaks = True
        # shortest negative-TC strip in a unit (squares): keeps both flavours in every unit
        self.res_neg_min_squares = 2
        # charge tolerance of the jitter bench (transient noise): with 1e-18 the r3_cmc resistors
        # lost the step under trnoise (62 us and 31 us into the run; the bench's noise source
        # now reproduces trnoise's waveform, cotile/sim/benches.py noise_source)
        self.noise_chgtol = 1e-16
        # sample step NT of the jitter bench's noise: white to 5 MHz (at 20 ns the r3_cmc
        # resistors lost the step under trnoise), well past the comparator bandwidth
        self.noise_step = 100e-9
        # truncation-error factor of the oscillator transients: 1 (docs/decisions.md 9, 12).  At 3
        # the nominal run's half periods were within +20..+50 ppm and the flip-flop right, but in
        # the clean-clone CI run of the present design the tt -15 C current-vs-T run read 284 nA
        # (ratio 2.56x): a ~30 uA crowbar for ~300 ns before every second crossing, absent at 1
        # (the same bench at 1: 1.28x).  The calibration runs at ss and ff also lost their step
        # at the enable edge (node nbias) at 3.  Not yet explained; 1 until it is.
        self.tran_trtol = 1
        # the enable's start-up crossing comes 0.29-0.54 us after it, before measure.segments
        # counts (2 us): none counted (the CI decks of 2026-12-18: tt, ss, ff, codes 64-124,
        # -15..55 C, 1.08-1.32 V); the plan's time for it, with margin
        self.tran_start_crossings = 0
        self.tran_start_time = 0.6e-6
        self.nfet_name = "sg13_lv_nmos"

        # ---- store (issue 5): standard cells of the 8T store's periphery, by reference.
        # Pin names read from sg13g2_stdcell.spice (.subckt lines); each role simulated in
        # the store's loader/pattern benches (benches/store_array.cir.j2).
        self.cells.update({
            "and3": ("sg13g2_and3_1", {"a": "A", "b": "B", "c": "C", "y": "X"}),
            "and4": ("sg13g2_and4_1", {"a": "A", "b": "B", "c": "C", "d": "D", "y": "X"}),
            # output latch, transparent while gate is high
            "latch_p": ("sg13g2_dlhq_1", {"d": "D", "gate": "GATE", "q": "Q"}),
        })
        # transient options of the store's benches: with the defaults the sg13g2_dfrbp_1 loader
        # lost the step at ff/55 C/1.32 V ("timestep too small", node xsr0.net12, 35 ns).
        # Measured on this machine (ngspice 45): chgtol=1e-16 runs the loader and the pattern
        # test, and every word reads back; rshunt=1e12 stopped at a read bitline; rshunt=1e12
        # with method=gear runs but a cell of an unselected row jumped state in 0.15 ns with no
        # stimulus (a numerical jump of a bistable node, not a circuit effect); method=gear,
        # gmin=1e-10 or itl4=100 alone stop.  Hence chgtol, slower (~2x) but right.
        self.store_tran_options = ("option chgtol=1e-16",)
        # ---- store: thick-oxide (3.3 V) devices, sg13_hv_nmos / sg13_hv_pmos (cornerMOShv.lib,
        # same section names as the lv library).  Minimum drawn lengths from the kit's DRC deck
        # (sg13g2_maximal.drc, Gat.a3 / Gat.a4): nMOS 0.45 um, pMOS 0.40 um; Activ width 0.15 um.
        # Why the store uses them (issue 5, docs/store.md "Retention leakage on SG13G2"): the lv
        # devices' off current at ff/55 C is the whole retention budget many times over and falls
        # little with V_DS.  Off current at V_GS = 0, W = 0.15 um, measured on this machine
        # (ngspice 45, build/explore/ioff.py), |V_DS| = 0.4 V:
        #                          tt 27 C     ff 55 C
        #   lv nMOS 0.15/0.5      0.44 nA     1.43 nA    (L_min 0.13 leaks less: halo)
        #   lv pMOS 0.15/0.13     31 pA       114 pA
        #   hv nMOS 0.15/0.45     < 1 fA      < 1 fA     (the solver's floor)
        #   hv pMOS 0.15/0.40     1.3 pA      8.4 pA
        # The thick oxide's threshold (~0.7 V) leaves the hv nMOS off current below anything the
        # simulator resolves and the hv pMOS's 15x below the lv one; at 1.2 V the hv devices still
        # switch (a latch written and read once per wake-up needs no speed).
        # The 16 output latches stay powered in retention (vdd, always on); sg13g2_dlhq_1 (lv)
        # leaked 5.0 nA each at ff/55 C, 1.2 V (80.3 nA for 16, store_leak bench, 2026-12-16),
        # 7x the store's whole retention budget (11 nA): the store draws its own latch in the
        # thick-oxide devices instead (sram.output_latch; the pattern benches read through it).
        self.store_latch_thick = True
        self.thick = ThickOxFacts(nmos="sg13_hv_nmos", pmos="sg13_hv_pmos", lmin_n=0.45, lmin_p=0.40, wmin=0.15)

    # sizes in metres
    def fmt_len(self, um: float) -> str:
        return f"{um:.4g}u"

    def nfet(self, name, d, g, s, b, w, l, m=1):
        return f"X{name} {d} {g} {s} {b} sg13_lv_nmos w={self.fmt_len(w)} l={self.fmt_len(l)} ng=1 m={m}"

    def pfet(self, name, d, g, s, b, w, l, m=1):
        return f"X{name} {d} {g} {s} {b} sg13_lv_pmos w={self.fmt_len(w)} l={self.fmt_len(l)} ng=1 m={m}"

    def nfet_thick(self, name, d, g, s, b, w, l, m=1):
        return f"X{name} {d} {g} {s} {b} {self.thick.nmos} w={self.fmt_len(w)} l={self.fmt_len(l)} ng=1 m={m}"

    def pfet_thick(self, name, d, g, s, b, w, l, m=1):
        return f"X{name} {d} {g} {s} {b} {self.thick.pmos} w={self.fmt_len(w)} l={self.fmt_len(l)} ng=1 m={m}"

    def thick_model_lines(self, corner: str, mc: bool = False) -> list[str]:
        """cornerMOShv.lib, the same section as the lv devices' (tt + mc: mismatch section plus
        the process draw of mos_tt_stat, as mc_model_lines does for the lv library)."""
        if corner not in self._mos_section:
            raise KitError(f"unknown sg13g2 corner {corner}: use one of {', '.join(self._mos_section)}")
        sec = self._mos_section[corner]
        if mc and corner == "tt":
            return [f".lib cornerMOShv.lib {sec}_mismatch"] + _stat_overlay(self.model_dir() / "cornerMOShv.lib",
                                                                             f"{sec}_stat")
        return [f".lib cornerMOShv.lib {sec}{'_mismatch' if mc else ''}"]

    def resistor(self, name, kind, a, b, body, l):
        f = self.res_neg if kind == "neg" else self.res_pos
        return f"X{name} {a} {b} {body} {f.device} w={self.fmt_len(f.width)} l={self.fmt_len(l)} m=1"

    def mimcap(self, name, top, bot, w, l):
        return f"X{name} {top} {bot} cap_cmim w={self.fmt_len(w)} l={self.fmt_len(l)}"

    _mos_section = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "snfp": "mos_sf", "fnsp": "mos_fs"}
    # resistor and capacitor corners are kept typical in the MOS corners: the
    # two-point trim absorbs R and C spread; their spread is covered by Monte Carlo.

    def cap_value(self, w, l):
        """C of cap_cmim (fF): 1.5 fF/um^2 area + 0.04 fF/um perimeter."""
        return 1.5 * w * l + 0.04 * 2 * (w + l)

    def cap_side_for(self, c_farad):
        c = c_farad * 1e15   # solve 1.5 s^2 + 0.16 s = c
        return (-0.16 + (0.16 ** 2 + 6.0 * c) ** 0.5) / 3.0

    def model_lines(self, corner: str, mc: bool = False, tc_mode: str = "model", build=None, draw: str = "device",
                    die: int | None = None):
        self.check_draw(draw)
        if corner not in self._mos_section:
            raise KitError(f"unknown sg13g2 corner {corner}: use one of {', '.join(self._mos_section)}")
        if tc_mode != "model":
            raise KitError(f"sg13g2 has one tc_mode, model (its resistor TCs simulate): got {tc_mode}")
        if mc and corner == "tt":
            return self.mc_model_lines() + [f".include {self.stdcell_path()}"]
        sec = self._mos_section[corner] + ("_mismatch" if mc else "")   # other corners: mismatch only
        return [
            f".lib cornerMOSlv.lib {sec}",
            f".lib cornerRES.lib res_typ{'_mismatch' if mc else ''}",
            f".lib cornerCAP.lib cap_typ{'_mismatch' if mc else ''}",
            f".include {self.stdcell_path()}",
        ]

    # Monte Carlo (issue 3), process + mismatch.  The kit keeps them in separate sections
    # that each load a model file: <sec>_mismatch loads the *_mod_mismatch model (agauss per
    # instance), <sec>_stat draws the process (gauss per run on *_norm parameters) and loads
    # the plain model.  Process + mismatch = the mismatch section, then the stat section's own
    # lines without its model include: its *_norm parameters and its *_stat.lib, whose
    # `.param X = mc_X` replace the typical values (the later .param wins; verified: rhigh R
    # moves by the process draw and two instances still differ).
    # DC sweep points per code step of the ladder Monte Carlo (benches/mc_ladder.cir.j2):
    # r3_cmc went into gmin stepping (and once failed) when all bits jumped at once, 127 -> 128
    mc_ladder_substeps = 4
    # solver settings of that sweep: with reltol 1e-7 the r3_cmc sweep stopped twice ("timestep
    # too small" at a unit mid node, singular matrix).  reltol 1e-6 is 5 ohm of 5 MOhm; rshunt
    # 1e15 ohm per node leaks 0.15 fA (5e-9 of I_REF); itl2 gives each point more Newton steps
    mc_ladder_options = "reltol=1e-6 abstol=1e-16 vntol=1e-10 itl2=200 rshunt=1e15"
    mc_sections = (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))

    def mc_model_lines(self) -> list[str]:
        lines = []
        for fname, sec in self.mc_sections:
            lines.append(f".lib {fname} {sec}_mismatch")
            lines += _stat_overlay(self.model_dir() / fname, f"{sec}_stat")
        return lines

    def model_dir(self):
        return pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"

    def mc_seed_lines(self, seed, draw: str = "device"):
        """`.option seed=N` fixes the draw of one run (verified: same seed, same R and V;
        seeds 1, 2 differ).  Seeds start at 1 (`setseed 0` is refused).  One draw per run:
        gauss/agauss are evaluated at parse time, `alter` and `option temp` keep the draw
        (`mc_source` after `setseed` would be needed only to redraw inside one run)."""
        return super().mc_seed_lines(seed, draw)

    def sim_env(self):
        return {"PDK_ROOT": str(pdk_root()), "PDK": "ihp-sg13g2"}

    def deck_files(self):
        spiceinit = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        return {".spiceinit": spiceinit.read_text()}


def _stat_overlay(path, section: str) -> list[str]:
    """The .param and .include lines of a kit section, except the include of a plain model
    file (*_mod.lib): the process draw of a *_stat section, to lay over a mismatch section."""
    text = path.read_text(errors="replace")
    m = re.search(rf"^\s*\.lib\s+{section}\s*$(.*?)^\s*\.endl", text, re.M | re.I | re.S)
    if not m:
        raise KitError(f"sg13g2: section {section} not found in {path}: the kit changed")
    out = []
    for line in m.group(1).splitlines():
        t = line.strip()
        if t.lower().startswith(".param"):
            out.append(t)
        elif t.lower().startswith(".include") and not t.lower().rstrip().endswith("_mod.lib"):
            out.append(t)
    if not any(l.lower().startswith(".include") for l in out):
        raise KitError(f"sg13g2: section {section} of {path} has no statistics include: the kit changed")
    return out


KIT = SG13G2()
