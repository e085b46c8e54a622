"""The store's retention bench: the array alone, with the kit's Monte Carlo mismatch.

Why a bench of its own (docs/store.md, "Retention"): in a schematic with nominal devices every
cell is perfectly symmetric and the simulator has no noise.  Below its data-retention voltage
(DRV) such a cell has one equilibrium, the symmetric (metastable) point, and its nodes decay
towards it but never cross it: whatever differential is left when the supply comes back
regenerates the *old* state, so a hold at 0.05 V gave every bit back (the control could not
fail).  A real cell below its DRV also has one equilibrium, but mismatch places it off the
symmetric point, on the side the cell prefers: held long enough, the cell forgets what was
written and wakes up in its mismatch-preferred state.  With every transistor drawn from the
kit's mismatch statistics the simulated cells behave that way: at a control supply far below
the DRV about half the bits (those written against their cell's preference) are lost, while
at the retention supply the bistable cell keeps every bit.

Each deck: one mismatch sample (seed) of the array at one corner and temperature, two rounds
(a pattern and its inverse: every cell holds a 0 and a 1 once, so every cell written against
its preference is seen), each written through the write ports at the nominal supply, held at
the hold supply, read from the cells' q nodes at the nominal supply.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .analysis import sram
from .blocks.netlist import _env
from .blocks.sram_cell import render_cell
from .sim import benches, ngspice

T_EDGE = 0.5e-9
T_WE = 10e-9
T_RAMP = 50e-9
T_SETTLE = 100e-9
# step guide: a dummy source with a PWL corner every T_GUIDE (each corner is a breakpoint)
# outside the holds.  Measured: with steps of 5-20 ns over the 50 ns wake ramp the latches
# landed on their metastable point (both nodes ~0.72 V) and stayed there (the trapezoidal
# rule does not grow an unstable mode once the step is long against its time constant):
# 32 of 32 bits "lost" at 0.3 V, tt, where the cells hold.  With the guide the wake is
# integrated at <= 1 ns (the writes need no guide: their own 0.5 ns edges are breakpoints).
T_GUIDE = 1e-9


# `make test` runs one deck of this bench in the store's ci form (cotile/store.py run_flow):
# mismatch seed 1 of the 4 x 8 array at the worst-DRV corner and temperature the cell bench of
# the same run finds, held at v_ret and at the control supply.


def render_array(kit, c, words: int, bits: int) -> str:
    """The cell and the array subcircuit only (the store's own templates, no periphery)."""
    ctx = dict(kit=kit, words=words, bits=bits)
    return "\n".join([f"* cotile 8T array for {kit.name}, {words} x {bits}, generated; do not edit\n",
                      render_cell(kit, c), _env().get_template("sram_array.sp.j2").render(**ctx)])


@dataclass
class RetStim:
    vdd: float
    words: int
    bits: int
    t: float = 0.0
    waves: dict = field(default_factory=dict)
    phases: list = field(default_factory=list)
    samples: list = field(default_factory=list)     # (t, [word values written])
    guided: list = field(default_factory=list)      # (from, to): supply ramps and settle, step guide on

    def __post_init__(self):
        for n in [f"wwl{r}" for r in range(self.words)] + [f"wbl{b}" for b in range(self.bits)] \
                + [f"wblb{b}" for b in range(self.bits)]:
            self.waves[n] = [(0.0, 0.0)]
        self.waves["vdd_cell"] = [(0.0, self.vdd)]
        self.t = 10e-9

    def set(self, name: str, v: float, edge: float = T_EDGE) -> None:
        last_t, last_v = self.waves[name][-1]
        if abs(last_v - v) < 1e-12:
            return
        self.waves[name] += [(self.t, last_v), (self.t + edge, v)]

    def round(self, values: list[int], v_hold: float, t_hold: float) -> None:
        self.phases.append((self.t, "write " + " ".join(f"0x{v:x}" for v in values)))
        for r, v in enumerate(values):
            for b in range(self.bits):
                one = (v >> b) & 1
                self.set(f"wbl{b}", self.vdd * one)
                self.set(f"wblb{b}", self.vdd * (1 - one))
            self.t += 2e-9
            self.set(f"wwl{r}", self.vdd)
            self.t += T_WE
            self.set(f"wwl{r}", 0.0)
            self.t += 2e-9
        for b in range(self.bits):
            self.set(f"wbl{b}", 0.0)
            self.set(f"wblb{b}", 0.0)
        self.t += 5e-9
        self.phases.append((self.t, f"vdd_cell -> {v_hold:g} V, hold {t_hold * 1e6:g} us"))
        self.set("vdd_cell", v_hold, T_RAMP)
        self.guided.append((self.t, self.t + T_RAMP + 5e-9))
        self.t += T_RAMP + t_hold
        self.set("vdd_cell", self.vdd, T_RAMP)
        self.guided.append((self.t - 5e-9, self.t + T_RAMP + T_SETTLE))
        self.t += T_RAMP + T_SETTLE
        self.phases.append((self.t, "sample q of every cell"))
        self.samples.append((self.t, list(values), v_hold))
        self.t += 5e-9

    def spice(self) -> str:
        lines = ["* retention stimulus, generated by cotile/store_retention.py; schedule:"]
        lines += [f"*   {t * 1e6:10.4f} us  {s}" for t, s in self.phases]
        waves = dict(self.waves)
        pts, k = [(0.0, 0.0)], 1
        for a, b in self.guided:
            t = a
            while t < b:
                if t > pts[-1][0] + 1e-12:
                    pts.append((t, 1e-3 * (k % 2)))
                    k += 1
                t += T_GUIDE
        waves["guide"] = pts
        lines.append("* step guide: a PWL corner every 1 ns over the supply ramps and the settle, into 1 Gohm (no circuit node)")
        lines.append("Rguide guide 0 1G")
        for name, pts in waves.items():
            body = " ".join(f"{t:.12g} {v:.4g}" for t, v in pts)
            lines.append(f"V{name} {name} 0 PWL({body})")
        return "\n".join(lines) + "\n"


def retention_case(kit, c, name: str, folder: Path, corner: str, temp: float, seed: int | None, supplies,
                   t_hold: float, words: int = 4, bits: int = 8, rounds=None):
    """One deck: (case, stim).  seed None = nominal devices (no mismatch); else the kit's
    Monte Carlo (tt: process + mismatch; other corners: the corner with mismatch).  For each
    hold supply in `supplies`, every round (default: checkerboard and its inverse) is written,
    held at that supply for t_hold and read."""
    from .sim.store_stim import patterns
    sram.check_organisation(words, bits) if words >= 4 else None
    folder = Path(folder).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    net = folder.parent / f"array_{words}x{bits}_{c.name}.sp"
    if not net.exists():
        net.write_text(render_array(kit, c, words, bits))
    if rounds is None:
        p = patterns(words, bits)
        rounds = [p["checker"][0], p["checker_inv"][0]]
    st = RetStim(vdd=kit.vdd_nom, words=words, bits=bits)
    for v_hold in supplies:
        for rnd in rounds:
            st.round(rnd, v_hold, t_hold)
    (folder / "stim.sp").write_text(st.spice())
    lines = kit.model_lines(corner, mc=seed is not None, tc_mode="model") + kit.thick_model_lines(corner, mc=seed is not None)
    lines = [ln for ln in lines if str(kit.stdcell_path()) not in ln]     # no standard cell here
    if seed is not None:
        lines += kit.mc_seed_lines(seed)
    deck = benches.render("store_retention", title=f"hold at {', '.join(f'{v:g}' for v in supplies)} V for {t_hold * 1e6:g} us",
                          words=words, bits=bits, corner=corner, seed=seed, temp=temp, vdd=kit.vdd_nom,
                          models=lines, netlist=net, options="\n".join(kit.store_tran_options), t_step=0.5e-9, t_stop=st.t,
                          t_max=max(t_hold / 50, 2e-9))
    return (name, folder, deck), st


def read_retention(run, st: RetStim) -> dict:
    """Per hold supply: bits lost (written value vs q read back) over its rounds, and the
    words read; {} entries with ok False if the run failed."""
    if not run.ok:
        return dict(ok=False, note=f"simulation failed: {run.folder}/ngspice.log", cpu_s=run.cpu)
    t = run.table()
    # np.interp holds the last point past a wave's end, and nan > VDD/2 reads as a 0 bit: a wave
    # that stops before the last sample, or a q that is not a number, reads nothing
    qs = [f"v(xarr.xc{r}_{b}.q)" for r in range(st.words) for b in range(st.bits)]
    if not st.samples or t["time"][-1] < st.samples[-1][0] or not all(np.all(np.isfinite(t[q])) for q in qs):
        return dict(ok=False, note=f"the wave does not hold every sample as a number: {run.folder}/ngspice.log",
                    cpu_s=run.cpu)
    out = {}
    for ts, values, v_hold in st.samples:
        got = []
        for r, v in enumerate(values):
            g = sum(1 << b for b in range(st.bits)
                    if float(np.interp(ts, t["time"], t[f"v(xarr.xc{r}_{b}.q)"])) > st.vdd / 2)
            got.append(g)
        bad = sum(bin(a ^ b).count("1") for a, b in zip(values, got))
        e = out.setdefault(f"{v_hold:g}", dict(lost=0, bits=0, rounds=[]))
        e["lost"] += bad
        e["bits"] += st.bits * st.words
        e["rounds"].append(dict(written=[f"0x{v:x}" for v in values], read=[f"0x{g:x}" for g in got], lost=bad))
    return dict(ok=True, supplies=out, cpu_s=run.cpu)
