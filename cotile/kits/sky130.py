"""SkyWater SKY130 (sky130A under $PDK_ROOT): every fact the compiler uses.

Facts verified on this machine with ngspice 45 (re-checked by tests/test_kit_facts.py):
- libs.tech/combined/sky130.lib.spice sets `.option scale=1u`; ngspice reads all 19 of its
  sections whichever one a deck names (6 s a deck), so decks read one section alone from a
  file of its own (section_library: 0.3 s, the same devices):
  sizes are written W=1 L=0.5 (W=1u fails with "could not find a valid modelname").
  Bins: L 0.15..20.2 um, W >= 0.42 um.  The 48 binned cards of nfet_01v8 (pfet_01v8 alike) sit
  inside its subcircuit and read instance parameters, so ngspice copies all of them for every
  instance (expansion grows with the square of the device count); ngspice runs each deck with
  the cards narrowed to the bins its devices use, the same bins picked (sky130_bins).
- `m=` parallels a device only on a direct instance of a kit subcircuit; `mult=` only
  scales the mismatch sigma.  We never put m= on our own subcircuits.
- An m-fold instance takes ONE mismatch draw at the sigma of one copy: the kit's AGAUSS terms
  divide by sqrt(l w mult), not by m.  Measured (tt_mm, 100 pfet W=0.42 L=10 at 15 nA, issue 12):
  sigma of I/m 3.64 % at m=1, 4.26 % at m=2, 2.72 % at m=2 mult=2 (independent copies:
  3.64 / sqrt(2) = 2.57 %).  nfet() and pfet() therefore write mult=m beside m=m, so an m-fold
  device matches as m copies do on silicon (netgen deletes mult before LVS; the layout draws m
  devices).  Section mc's per-device process draw stays one per instance.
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
  `.option seed=N` is reproducible (same seed, same draw; verified).  The Monte Carlo draws the
  process per die (model_lines mc=True draw='die', docs/decisions.md 18): the kit's section tt_mm
  with one die's values of the 49 process parameters that models_global.spice lists in its
  statistics block (die_library).  draw='device' is section mc with `.param MC_MM_SWITCH=1`
  after it, the kit as ngspice runs it: its process spread of xhigh_po is nil (GAUSS(0, 0.04, 1)
  around 0 ohm), so R and C spread from mismatch only there, and its other process parameters
  are drawn per device (next paragraph).
- Section mc's process parameters are written `.param x = {nominal} + AGAUSS(...)`, and ngspice
  draws them anew for every device instance (measured: MC_MM_SWITCH=0, three identical
  pfet_01v8 W=0.42 L=10 gave |Vth| 0.9001 / 0.8967 / 0.8924 V).  The one that matters is
  sw_activecd (active CD, sigma 5 nm; with its AGAUSS removed the spread is gone): a die-level
  width, drawn per device.  On the minimum-width pfet (W=0.42, L=10, 15 nA, 100 copies) it
  gives a current spread of 2.96 % at 20 C, 1.76 % at 37 C and 1.44 % at 42 C: the error at
  20 C is 1.68x the one at 37 C.  At W=0.84 the spread is 0.31 % (drift 20-37 C 0.06 %), at 1.68
  0.09 %; the nfet_01v8 at W=0.42 1.5 % with a flat temperature dependence (drift 0.07 %).  The
  Pelgrom part (section tt_mm) behaves as a V_T mismatch at every width (error ratio 20/37 C
  1.05, i.e. gm/I_D ~ 1/T).  Matched pMOS are therefore drawn at W >= 0.84 um (pfet wmatch;
  docs/decisions.md 13, tests/test_kit_facts.py re-measures it).

Engineering decision on the resistor TC (written in docs/decisions.md): the physical
xhigh_po has the card's negative TC; its loss in ngspice is a simulator artefact of the
voltage-coefficient expression.  Benches therefore run with tc_mode='card' by default:
a copy of the combined library in the build folder whose xhigh_po body carries the
card's own tc1/tc2 through `temper`.  The copy also bounds the body's voltage factor at 0.5:
the expression turns negative past |V| Efac = 6.97 V, a branch the solver found once at the
operating point (docs/decisions.md 13, hence noopiter) and once in a transient (the top-level
bench's planted fault, two trim-bus wires crossed, with the 0.84 x 20 um pMOS unit: the disabled oscillator's
ladder at -3.6 .. +6.1 kV when the latches switched, "timestep too small"; bounded, it runs);
no strip of the circuit sees more than 2 V, so no figure changes.  tc_mode='model' runs the kit as shipped; the
datasheet shows both.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
from functools import lru_cache
from pathlib import Path

from . import sky130_bins
from .base import Kit, KitError, MosFacts, ResFacts, pdk_root

XHIGH_BODY = "rbody t1 t2 resbody r = {rbody*"
XHIGH_BODY_CARD_TC = ("rbody t1 t2 resbody r = {rbody*(1+(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)"
                      "*(temper-25)+2.7e-6*(temper-25)**2)*")
# the body's voltage factor (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)), bp2 = -0.1228, falls to 0 at
# |V| Efac = 6.97 V and is negative beyond: a second, unphysical branch.  The card copy bounds it at
# 0.5 (reached at |V| Efac = 5.9 V; no strip of ours sees 2 V), so no solver step can land there
XHIGH_VOLTCO = "(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*"
XHIGH_VOLTCO_BOUNDED = "max(0.5,1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*"
CARD_COPY_MARK = ("xhigh_po body TC from the model card, applied through temper; its voltage factor "
                  "bounded at 0.5 (v2)\n")


class SKY130(Kit):
    def __init__(self):
        super().__init__(
            name="sky130",
            corners=("tt", "ss", "ff", "snfp", "fnsp"),
            corner_meaning={"tt": "typical", "ss": "slow n, slow p", "ff": "fast n, fast p",
                            "snfp": "slow n, fast p (section fs)", "fnsp": "fast n, slow p (section sf)"},
            nfet_facts=MosFacts(n=1.51, i_sq=1.15e-6, vth=0.52, cox=8.4e-15, avt=4.2),
            # wmatch: the minimum-width pfet takes section mc's per-instance width draw with a strong
            # temperature dependence (module docstring); matched pMOS start at the next bin, 0.84 um.
            # lmax: pfet_01v8's bins reach L = 20.2 um at every width (models_fet.spice, pshort_model.1-48)
            pfet_facts=MosFacts(n=1.59, i_sq=0.28e-6, vth=0.95, cox=8.4e-15, avt=6.0, lmax=20.0, wmatch=0.84),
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
        # technology LEF (routing layers, vias) a place-and-route tool reads before a block's
        # LEF; the hd library's nominal one (tests/test_store_views.py reads the store's LEF on it)
        self.tech_lef = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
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
        # operating point of the oscillator transients: gmin stepping from the start (noopiter).
        # xhigh_po's body is R(V) = rbody (1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2)), negative
        # past V Efac ~ 7 V; plain Newton from 0 V found a second solution there (measured: the
        # nominal deck of the pMOS unit W=3.0 and MC seed 2 of the last design: fix_mid -3.4 kV,
        # V_REF 2.8-3.3 V, 1.4 mA through the string, no oscillation).  Gmin stepping starts
        # from a shunted circuit and follows the physical branch (same deck: V_REF 0, starts).
        self.tran_op_options = ("noopiter",)
        # truncation-error factor: the kit default (3) for the benches that read the discharge
        # edges; at 3 the toggle flip-flop's output of the pMOS unit W=3.0 design moved with no
        # clock edge (nominal deck: out rose 0.3 us before a crossing, duty 26 %), so the benches
        # that measure the output run at output_trtol = 1 (docs/decisions.md 12)
        # half periods dropped after the enable before a segmented transient measures: the pMOS unit
        # (0.84/20 um, every pbias copy; docs/decisions.md 18) puts ~150 um^2 of gate on pbias and the
        # PTAT loop settles with tau ~7 us.  Measured, code 64 at 37 C (the calibration's first
        # segment; the enable leaves one short start-up crossing, which counts): the half periods
        # after it miss their settled value by -5..-6 %, -0.7..-0.9 %, -0.10 %, then -0.02 % (tt,
        # ss, ff, VDD min and max); code 128 at -15..55 C one half period sooner.  Dropping 4 leaves
        # <= 160 ppm, below the +-300 ppm scatter of trtol 3 (the 0.42/10 um unit needed 1)
        self.tran_settle_start = 4
        # the enable leaves a short crossing 2.7-3.4 us after it, counted from 2 us, and at VDD
        # min and some codes a second one 1.8-2.3 us later (the CI decks of 2026-12-18: tt, ss,
        # ff, three Monte Carlo draws, codes 64-97, -15..55 C, 1.62 and 1.8 V).  The plan takes
        # the one: with two, a window holds one crossing more than it measures
        self.tran_start_crossings = 1
        self.tran_start_time = 3.5e-6
        # after a supply step (1.62 -> 1.98 V, tt, 20 C, code 88, 2026-12-18) the first whole half
        # period read +256 ppm from the settled value of a 220 us run (15.2313 us, the mean of
        # seven), the second +52 ppm: the bias's tau again, so one more is dropped (sg13g2's
        # first read -72 ppm: none)
        self.tran_settle_supply = 1
        self.switch_stack = 1                 # nfet_01v8 off-current is pA: one switch is enough
        self.ladder_sw_w, self.ladder_sw_l = 1.0, 0.5
        self.dis_sw_w, self.dis_sw_l, self.dis_stack = 0.42, 0.5, 1
        # length of the custom logic (starved inverters) and power-down nMOS: nfet_01v8 off-current
        # is pA at 0.5 um; the start-up capacitor is a MOS capacitor (negligible gate current)
        self.logic_nl, self.logic_pl = 0.5, 0.5
        self.mos_cap_leaks = False
        # shortest negative-TC strip in a unit (squares): keeps both flavours in every unit
        self.res_neg_min_squares = 2
        # charge tolerance of the jitter bench (transient noise): the default bench tolerance
        # works (found with trnoise, whose waveform the bench's noise source reproduces)
        self.noise_chgtol = 1e-18
        # sample step NT of the jitter bench's noise (cotile/sim/benches.py noise_source): white
        # to 5 MHz.  The comparator decides over its small-signal fall (cube-root law, ~1 us):
        # noise above ~1 MHz averages out.  20 ns (25 MHz, the earlier setting) made it the
        # longest run of the short form (1000 CPU-s)
        self.noise_step = 100e-9
        self.nfet_name = "sky130_fd_pr__nfet_01v8"

        # ---- store (issue 5): standard cells of the 8T store's periphery, by reference.
        # Pin names read from sky130_fd_sc_hd.spice (.subckt lines); each role simulated in
        # the store's loader/pattern benches (benches/store_array.cir.j2).
        self.cells.update({
            "and3": ("sky130_fd_sc_hd__and3_1", {"a": "A", "b": "B", "c": "C", "y": "X"}),
            "and4": ("sky130_fd_sc_hd__and4_1", {"a": "A", "b": "B", "c": "C", "d": "D", "y": "X"}),
            # output latch, transparent while gate is high
            "latch_p": ("sky130_fd_sc_hd__dlxtp_1", {"d": "D", "gate": "GATE", "q": "Q"}),
        })
        # transient options of the store's benches: none needed (the flip-flops converge with
        # the defaults at every corner, max step 2 ns)
        self.store_tran_options = ()
        self._lib_copy = None

    def fmt_len(self, um: float) -> str:
        return f"{um:.4g}"

    @staticmethod
    def _copies(m: int) -> str:
        """m copies in parallel with the mismatch of m copies: the kit scales sigma by 1/sqrt(mult)."""
        return f"m={m}" if m == 1 else f"m={m} mult={m}"

    def nfet(self, name, d, g, s, b, w, l, m=1):
        return f"X{name} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8 W={self.fmt_len(w)} L={self.fmt_len(l)} nf=1 {self._copies(m)}"

    def pfet(self, name, d, g, s, b, w, l, m=1):
        return f"X{name} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8 W={self.fmt_len(w)} L={self.fmt_len(l)} nf=1 {self._copies(m)}"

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

    def run_text(self, deck: str, folder) -> str:
        """The deck with its libraries' FET cards narrowed to the bins its devices use: the same
        bins picked, several times less subcircuit expansion on the large decks (sky130_bins)."""
        return sky130_bins.run_text(deck, Path(folder))

    def model_lines(self, corner: str, mc: bool = False, tc_mode: str = "card", build=None, draw: str = "device",
                    die: int | None = None):
        """The model lines of a corner; mc=True: the Monte Carlo at tt, its process drawn per
        device (draw='device': the kit's section `mc` as ngspice evaluates it) or per die
        (draw='die': the kit's section tt_mm, mismatch per device, with die `die`'s process
        parameters in place of its nominal ones: die_library; docs/decisions.md 18)."""
        if corner not in self._section:
            raise KitError(f"unknown sky130 corner {corner}: use one of {', '.join(self._section)}")
        self.check_draw(draw)
        lib = self.library(tc_mode, build)
        if mc and corner == "tt" and draw == "die":
            if build is None:
                raise KitError("a Monte Carlo die needs the build folder for its library file")
            return [f".include {self.die_library(Path(build), tc_mode, die)}", f".include {self.stdcell_path()}"]
        if mc and corner == "tt":
            # Monte Carlo, process + mismatch: the kit's section `mc` draws the process
            # (MC_PR_SWITCH=1; ngspice draws its AGAUSS parameters anew per device instance,
            # module docstring) with mismatch off; MC_MM_SWITCH=1 after it turns
            # the per-instance AGAUSS mismatch on as in the *_mm sections (verified: the later
            # .param wins; with mismatch_factor=0 the draw equals section mc alone)
            # Section mc lacks what corners/tt.spice adds to the corner sections: the models of
            # the special fets inside the standard-cell flip-flops (special_nfet_01v8,
            # special_pfet_01v8_hvt; "unknown subckt" without them).  They are included at tt
            # from libs.ref, with the kit's mismatch files (the cells' own devices only).
            ref = Path(lib).parents[2] / "libs.ref" / "sky130_fd_pr" / "spice"
            special = [f".include {ref / f}" for f in self.mc_special_fets]
            return ([f".lib {section_library(lib, self.mc_section, build)} {self.mc_section}", ".param MC_MM_SWITCH=1"]
                    + special + [f".include {self.stdcell_path()}"])
        sec = self._section[corner] + ("_mm" if mc else "")   # other corners: mismatch only
        return [f".lib {section_library(lib, sec, build)} {sec}", f".include {self.stdcell_path()}"]

    # Monte Carlo (issue 3): section names and seeding, verified with ngspice 45
    # DC sweep points per code step of the ladder Monte Carlo (benches/mc_ladder.cir.j2):
    # the DC sweep walks code to code directly (no convergence trouble)
    mc_ladder_substeps = 1
    # solver settings of that sweep: R to ~1 ohm of 5 MOhm; converges directly
    mc_ladder_options = "reltol=1e-7 abstol=1e-16 vntol=1e-10"
    mc_section = "mc"                 # process statistics (MC_PR_SWITCH=1); mismatch switched on above
    mc_special_fets = ("sky130_fd_pr__special_nfet_01v8__tt.pm3.spice",
                       "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice",
                       "sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice",
                       "sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice")

    mc_draws = ("die", "device")

    def mc_seed_lines(self, seed, draw: str = "device"):
        """`.option seed=N` fixes the draw of one run: the same seed gave identical R and V
        (to the last printed digit), seeds 1 and 2 different ones.  One draw per ngspice run:
        AGAUSS/GAUSS are evaluated when the netlist is parsed, so `alter` and `option temp`
        inside .control keep the draw.  (draw='die': the die's process is in model_lines.)"""
        return super().mc_seed_lines(seed, draw)

    # The kit's process statistics: models_global.spice carries them as a commented block
    #   statistics{ process{ vary <param> dist=gauss|lnorm std=<sigma>*process_mc_factor [percent=yes] } }
    # (the Spectre form; the ngspice section `mc` writes some of them as AGAUSS terms, which ngspice
    # draws anew per device, and gives the resistor and MIM sheet values GAUSS(0, rel, 1) around 0,
    # i.e. no spread).  Nominal values: parameters_{fet_tt,res_nom,cap_nom}.spice ({x+corner_factor*0.0})
    # and models_global.spice (the *_mc parameters, 0; sw_pw_rs_mc 1).
    process_stat_file = "sky130A/libs.tech/combined/continuous/models_global.spice"
    process_nominal_files = ("sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice",
                             "sky130A/libs.tech/combined/continuous/parameters_res_nom.spice",
                             "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice")
    # z of die `seed` comes from numpy's PCG64 at seed + this offset: its own stream, apart from
    # ngspice's own .option seed (the mismatch); the same seed gives the same die
    process_seed_offset = 700000

    def process_statistics(self) -> list[tuple]:
        """[(param, dist, sigma, percent, nominal)] of the kit's process block, in its order."""
        return _process_statistics(str(pdk_root() / self.process_stat_file),
                                   tuple(str(pdk_root() / f) for f in self.process_nominal_files))

    def process_die(self, seed: int) -> dict:
        """One die: every process parameter of the kit's block drawn once (gauss: nominal + sigma z,
        percent: nominal (1 + sigma/100 z), lnorm: nominal exp(sigma z)), z from numpy at the seed."""
        if seed is None or seed < 1:
            raise KitError(f"Monte Carlo seed must be >= 1, got {seed}")
        import numpy as np
        rng = np.random.Generator(np.random.PCG64(seed + self.process_seed_offset))
        out = {}
        for name, dist, sigma, percent, nominal in self.process_statistics():
            z = float(rng.standard_normal())
            if dist == "lnorm":
                out[name] = nominal * float(np.exp(sigma * z))
            elif percent:
                out[name] = nominal * (1.0 + sigma / 100.0 * z)
            else:
                out[name] = nominal + sigma * z
        return out

    def die_library(self, build: Path, tc_mode: str, seed: int) -> Path:
        """A library file for die `seed`: the kit's section tt_mm (of library(tc_mode); MC_MM_SWITCH=1: Pelgrom
        mismatch per device; MC_PR_SWITCH=0), its three parameter files inlined with every process
        parameter of the kit's statistics at this die's value.  Written once per die and library
        (build/pdk/die/).  Why a copy: a later `.param` does not replace a parameter that the kit
        wrote with a random function (ngspice keeps such an expression per use: measured, an
        override of sw_activecd or of the xhigh_po sheet value after the section changed nothing);
        the *_mc parameters of models_global.spice are plain numbers and are set after it."""
        die = self.process_die(seed)
        lib = Path(self.library(tc_mode, build))
        text = lib.read_text()
        m = re.search(r"^\.lib tt_mm\s*\n(.*?)^\.endl tt_mm", text, re.S | re.M)
        if not m:
            raise KitError(f"sky130: no section tt_mm in {lib}")
        out = [f"* sky130 Monte Carlo die {seed}: section tt_mm of {lib}, process parameters drawn once",
               "* (cotile/kits/sky130.py process_die; docs/decisions.md 18); generated, do not edit"]
        used = set()
        for line in m.group(1).splitlines():
            inc = re.match(r"^\.include\s+\"?([^\s\"]+)\"?", line)
            if not inc:
                out.append(line)
                continue
            path = lib.parent / inc.group(1)
            if path.name.startswith("parameters_"):
                out.append(f"* {path.name}, this die")
                for pl in path.read_text().splitlines():
                    pm = re.match(r"^\.param\s+(\w+)\s*=", pl)
                    if pm and pm.group(1) in die:
                        used.add(pm.group(1))
                        out.append(f".param {pm.group(1)} = {die[pm.group(1)]:.9g}")
                    else:
                        out.append(pl)
                continue
            out.append(f".include {path}")
            if path.name == "models_global.spice":
                rest = [k for k in die if k not in used]
                out.append("* the process parameters models_global.spice sets (plain numbers): this die")
                out += [f".param {k} = {die[k]:.9g}" for k in rest]
                used.update(rest)
        if used != set(die):
            raise KitError(f"sky130: die {seed}: parameters not placed: {sorted(set(die) - used)}")
        path = build / "pdk" / "die" / f"tt_die{seed}_{tc_mode}.spice"
        text_out = "\n".join(out) + "\n"
        if not path.is_file() or path.read_text() != text_out:
            path.parent.mkdir(parents=True, exist_ok=True)
            tmp = path.with_suffix(".tmp")
            tmp.write_text(text_out)
            tmp.replace(path)
        return path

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


@lru_cache(maxsize=None)
def _process_statistics(stat_file: str, nominal_files: tuple) -> list[tuple]:
    text = Path(stat_file).read_text()
    block = re.search(r"statistics\{\s*\n\*\s*process\{(.*?)\n\*\s*\}", text, re.S)
    if not block:
        raise KitError(f"sky130: no process statistics block in {stat_file}")
    nominal = {}
    for f in nominal_files:
        for m in re.finditer(r"^\.param\s+(\w+)\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*0\.0\}", Path(f).read_text(), re.M):
            nominal[m.group(1)] = float(m.group(2))
    for m in re.finditer(r"^\+\s*(sw_\w+_mc)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        nominal[m.group(1)] = float(m.group(2))
    out = []
    for m in re.finditer(r"vary\s+(\w+)\s+dist=(gauss|lnorm)\s+std=([-+0-9.eE]+)\*process_mc_factor(\s+percent=yes)?",
                         block.group(1)):
        name = m.group(1)
        if name not in nominal:
            raise KitError(f"sky130: no nominal value for process parameter {name}")
        out.append((name, m.group(2), float(m.group(3)), bool(m.group(4)), nominal[name]))
    if len(out) < 20:
        raise KitError(f"sky130: only {len(out)} process parameters read from {stat_file}")
    return out


SECTIONS_DIR = Path(__file__).resolve().parents[2] / "build" / "sky130" / "pdk" / "sections"


def section_library(lib: Path, section: str, build=None) -> Path:
    """A library file holding section `section` of `lib` alone, its includes made absolute.

    Why: ngspice 45 reads every section of a .lib file, and every file each section includes,
    whichever section the deck names.  The combined library has 19 sections, each including
    the 2 MB models_fet.spice: measured 2026-12-17, one nfet at its operating point took 6.3 CPU-s
    through `.lib sky130.lib.spice tt` and 0.29 CPU-s through a file holding section tt alone,
    with the same drain current to the last printed digit (tests/test_kit_facts.py holds both).
    The statements are the section's own, unchanged; only where ngspice finds them differs.
    Written once per library text into <build>/pdk/sections (or build/sky130/pdk/sections for
    the kit's own library, which is read-only), the name keyed by the library's path and text."""
    lib = Path(lib)
    text = lib.read_text()
    m = re.search(rf"^\.lib {re.escape(section)}\s*\n.*?^\.endl {re.escape(section)}\b[^\n]*", text, re.S | re.M)
    if not m:
        raise KitError(f"sky130: no section {section} in {lib}")

    def absolute(mi):
        path = Path(mi.group(2))
        return f'{mi.group(1)}"{path if path.is_absolute() else (lib.parent / path).resolve()}"'
    body = re.sub(r'^(\.include\s+)"?([^\s"]+)"?', absolute, m.group(0), flags=re.M)
    out_dir = Path(build) / "pdk" / "sections" if build is not None else SECTIONS_DIR
    key = hashlib.sha1(f"{lib.resolve()}\n{text}".encode()).hexdigest()[:12]
    path = out_dir / f"{lib.name.split('.')[0]}.{section}.{key}.lib.spice"
    out = (f"* section {section} of {lib}, alone (cotile/kits/sky130.py section_library); generated, do not edit\n"
           + body + "\n")
    if not path.is_file() or path.read_text() != out:
        out_dir.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(f"{path.name}.{os.getpid()}.tmp")
        tmp.write_text(out)
        tmp.replace(path)
    return path


def card_tc_library(build: Path) -> Path:
    """Copy libs.tech/combined into build/pdk/sky130A (libs.ref linked beside it, since the
    library includes ../../../libs.ref) and restore the xhigh_po card TC in the copy."""
    src = pdk_root() / "sky130A/libs.tech/combined"
    root = build / "pdk" / "sky130A"
    dst = root / "libs.tech" / "combined"
    marker = dst / ".cotile_card_tc"
    if marker.exists() and marker.read_text() == CARD_COPY_MARK:
        return dst / "sky130.lib.spice"
    tmp = root / "libs.tech" / "combined.tmp"
    if tmp.exists():
        shutil.rmtree(tmp)
    tmp.parent.mkdir(parents=True, exist_ok=True)
    shutil.copytree(src, tmp)
    res = tmp / "continuous" / "models_resistors.spice"
    text = res.read_text()
    if text.count(XHIGH_BODY) != 1 or text.count(XHIGH_VOLTCO) != 1:
        raise KitError("sky130 models_resistors.spice changed: the xhigh_po body line was not found once")
    res.write_text(text.replace(XHIGH_BODY, XHIGH_BODY_CARD_TC).replace(XHIGH_VOLTCO, XHIGH_VOLTCO_BOUNDED))
    ref = root / "libs.ref"
    if not ref.exists():
        ref.symlink_to(pdk_root() / "sky130A/libs.ref")
    if dst.exists():
        shutil.rmtree(dst)
    tmp.replace(dst)
    marker.write_text(CARD_COPY_MARK)
    return dst / "sky130.lib.spice"


KIT = SKY130()


# =====================================================================================
# Layout facts (issue 4): GDS layers and the design rules the drawers use.
# Sources: $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (cifinput style sky130 and
# drc style drc(full)) and libs.tech/klayout/drc/sky130A_mr.drc; rule names in comments.
# All lengths in um on the 5 nm manufacturing grid (x.1b).  Blocks never name a layer
# number: they ask `KIT.layout.layers[name]` through the drawers in cotile/layout.
# =====================================================================================
from dataclasses import dataclass as _dataclass, field as _field


@_dataclass(frozen=True)
class Layout:
    grid: float = 0.005                       # x.1b: manufacturing grid
    # name -> (GDS layer, datatype) for drawing; label/pin datatypes beside
    layers: dict = _field(default_factory=lambda: {
        "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
        "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
        "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
        "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "npc": (95, 20),
        "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "rpm": (86, 20),
        "urpm": (79, 20), "polyres": (66, 13), "boundary": (235, 4),
    })
    label_datatype: int = 5                   # "<layer>/5": text label (li 67/5, met1 68/5, ...)
    pin_datatype: int = 16                    # "<layer>/16": pin shape
    # ---- contacts and vias: (cut size, cut spacing, lower enclosure, lower enclosure one
    #      direction, upper enclosure, upper enclosure one direction)
    # licon on diff/tap: licon.1 0.17, licon.2 0.17, licon.5a 0.04, licon.5c 0.06; li.5 0 / 0.08
    licon: float = 0.17
    licon_space: float = 0.17
    diff_enc_licon: float = 0.04              # licon.5a
    diff_enc_licon_1d: float = 0.06           # licon.5c
    tap_enc_licon_1d: float = 0.12            # licon.7 (tap overlap of tap contact, one direction)
    poly_enc_licon: float = 0.05              # licon.8
    poly_enc_licon_1d: float = 0.08           # licon.8a
    npc_enc_licon: float = 0.1                # licon.15 (npc enclosure of poly licon)
    li_enc_licon_1d: float = 0.08             # li.5
    licon_to_gate: float = 0.055              # licon.11
    poly_licon_to_diff: float = 0.235         # licon.14 (0.19 to diff), licon.9 + psdm.5a (0.235 to p-diff)
    # mcon: ct.1 0.17, ct.2 0.19, ct.4 li enclosure 0, m1.4 0.03, m1.5 0.06
    mcon: float = 0.17
    mcon_space: float = 0.19
    m1_enc_mcon: float = 0.03
    m1_enc_mcon_1d: float = 0.06
    # via: via.1a 0.15, via.2 0.17, via.4a m1 0.055, via.5a 0.085, m2.4 0.055, m2.5 0.085
    via: float = 0.15
    via_space: float = 0.17
    m1_enc_via: float = 0.055
    m1_enc_via_1d: float = 0.085
    m2_enc_via: float = 0.055
    m2_enc_via_1d: float = 0.085
    # via2: via2.1a 0.2, via2.2 0.2, via2.4 m2 0.04, via2.4a 0.085, m3.4 0.065
    via2: float = 0.2
    via2_space: float = 0.2
    m2_enc_via2: float = 0.04
    m2_enc_via2_1d: float = 0.085
    m3_enc_via2: float = 0.065
    # via3: via3.1 0.2, via3.2 0.2, via3.4 m3 0.06, via3.5 0.09, m4.3 0.065
    via3: float = 0.2
    via3_space: float = 0.2
    m3_enc_via3: float = 0.06
    m3_enc_via3_1d: float = 0.09
    m4_enc_via3: float = 0.065
    # ---- widths and spacings of wires
    li_width: float = 0.17                    # li.1
    li_space: float = 0.17                    # li.3
    m1_width: float = 0.14                    # m1.1
    m1_space: float = 0.14                    # m1.2
    m2_width: float = 0.14                    # m2.1
    m2_space: float = 0.14                    # m2.2
    m3_width: float = 0.3                     # m3.1
    m3_space: float = 0.3                     # m3.2
    m4_width: float = 0.3                     # m4.1
    m4_space: float = 0.3                     # m4.2
    li_area: float = 0.0561                   # li.6 minimum area (um^2)
    m1_area: float = 0.083                    # m1.6
    m2_area: float = 0.0676                   # m2.6
    m3_area: float = 0.24                     # m3.6
    m4_area: float = 0.24                     # m4.4a
    # ---- front end
    poly_width: float = 0.15                  # poly.1a
    poly_space: float = 0.21                  # poly.2
    poly_ext_gate: float = 0.13               # poly.8: poly extension past diff
    diff_ext_gate: float = 0.25               # poly.7: diff extension past poly
    poly_to_diff: float = 0.075               # poly.4
    diff_width: float = 0.15                  # difftap.1
    diff_space: float = 0.27                  # difftap.3
    tap_to_diff: float = 0.34                 # the kit's own device generators: tap ring 0.34 from diff
    implant_enc_diff: float = 0.125           # nsd.5a / psd.5a: select enclosure of diff
    nwell_enc_pdiff: float = 0.18             # nwell.5 (difftap.8)
    nwell_enc_ntap: float = 0.18              # difftap.8
    nwell_width: float = 0.84                 # nwell.1
    nwell_space: float = 1.27                 # nwell.2a
    # ---- precision poly resistors (xhigh_po: URPM, high_po: RPM)
    res_widths: tuple = (0.35, 0.69, 1.41, 2.85, 5.73)   # only these widths extract (sky130A.tech
                                              # `device rsubcircuit ... w>0.34 w<0.36` etc.)
    res_head: float = 2.08                    # poly beyond POLYRES: licon.1c 2.0 long + 0.08 (li.5)
    res_licon_w: float = 0.19                 # licon.1b: resistor contact 0.19 x 2.0
    res_licon_l: float = 2.0                  # licon.1c
    res_implant_enc_x: float = 0.46           # rpm/urpm around poly across the strip (makes 1.27 wide)
    res_implant_enc_y: float = 0.2            # rpm.3 / urpm: implant beyond poly ends
    res_implant_width: float = 1.27           # rpm.1a / urpm.1a
    res_implant_space: float = 0.84           # rpm.2 / urpm.2
    res_psdm_enc: float = 0.11                # psd enclosure of resistor poly (kit generator)
    res_npc_enc: float = 0.095                # npc enclosure of resistor poly (sky130A.tech NPC gen)
    res_space: float = 0.21                   # poly.2 between precision resistors (xhrpoly,xpc 210)
    res_to_poly: float = 0.48                 # poly.9: precision resistor to other poly / diff
    # ---- MIM capacitor cap_mim_m3_1
    capm_width: float = 1.0                   # capm.1
    capm_space: float = 0.84                  # capm.2a
    m3_enc_capm: float = 0.14                 # capm.3
    capm_enc_via3: float = 0.14               # capm.4 (= 0.2 pad ring around via3)
    capm_to_via2: float = 0.1                 # capm.8
    capm_to_m3: float = 0.5                   # capm.11: capm to unrelated met3
    # ---- standard cells by reference (outline height, tap cell)
    stdcell_gds: str = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
    stdcell_height: float = 2.72
    stdcell_tap: str = "sky130_fd_sc_hd__tapvpwrvgnd_1"
    # ---- sign-off files of the kit
    magicrc: str = "sky130A/libs.tech/magic/sky130A.magicrc"
    magic_tech: str = "sky130A/libs.tech/magic/sky130A.tech"
    netgen_setup: str = "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    klayout_drc: str = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    # KLayout deck switches: FEOL, BEOL, grid and floating-metal groups on (seal ring: none
    # here); the deck has no density/fill group: those belong to the finished tile
    klayout_drc_vars: tuple = (("feol", "true"), ("beol", "true"), ("offgrid", "true"),
                               ("floating_met", "true"), ("seal", "false"))
    magic_drc_style: str = "drc(full)"

    def layer(self, name: str) -> tuple:
        if name not in self.layers:
            raise KeyError(f"sky130 layout: no layer named {name}: use one of {', '.join(self.layers)}")
        return self.layers[name]

    def label_layer(self, name: str) -> tuple:
        return (self.layers[name][0], self.label_datatype)

    def pin_layer(self, name: str) -> tuple:
        return (self.layers[name][0], self.pin_datatype)


KIT.layout = Layout()
