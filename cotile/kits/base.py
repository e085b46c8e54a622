"""What every kit module provides.

A kit module holds every process fact the compiler uses: device names, how an
instance line is written, model files and sections, the corners its models have, the
standard cells instantiated by reference, and the model facts that the hand
analysis needs (slope factor, specific current, sheet resistances, capacitance
density), each with where it was measured.  Blocks never name a model, a
section or a layer: they ask the kit.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import conditions


class KitError(RuntimeError):
    """A kit fact is missing or a kit file cannot be found."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    p = Path(root)
    if not p.is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder: export PDK_ROOT to the folder holding sky130A and ihp-sg13g2")
    return p


@dataclass(frozen=True)
class MosFacts:
    """Hand-analysis facts of one MOS flavour (EKV/ACM view), at 27 C, tt."""
    n: float            # weak-inversion slope factor
    i_sq: float         # specific current per square, I_S = 2 n mu Cox U_T^2 (A)
    vth: float          # threshold, |V| (constant-current, long channel)
    cox: float          # gate capacitance per area (F/um^2), for parasitic estimates
    avt: float = 0.0    # Pelgrom mismatch of V_GS in weak inversion, sigma = avt / sqrt(W L)
                        # (mV um, one device), from the kit's mismatch section (kit_avt bench)
    lmax: float = 10.0  # longest L (um) a matched device may take: within the models' bins
    wmatch: float = 0.0 # narrowest W (um) of a matched device (mirror ratio): below it the kit's
                        # statistics act on the current other than as a V_T mismatch; 0: wmin


@dataclass(frozen=True)
class ResFacts:
    """A resistor flavour: effective ohms per drawn square and its TC (simulated)."""
    device: str
    width: float        # drawn width used (um)
    r_sq: float         # effective ohm per drawn square at 27 C, heads included
    tc1_ppm: float      # first-order TC around 27 C as the kit's simulation gives it
    pitch: float        # layout pitch per strip (um) for the area estimate


@dataclass(frozen=True)
class ThickOxFacts:
    """The kit's thick-oxide (I/O) MOS pair, where the store may use it (docs/store.md)."""
    nmos: str           # model subcircuit names
    pmos: str
    lmin_n: float       # minimum drawn length (um), n and p (the kit's DRC rules)
    lmin_p: float
    wmin: float         # minimum drawn width (um)


@dataclass
class Kit:
    """Base class: one instance per kit module (see sky130.py, sg13g2.py)."""
    name: str
    corners: tuple = ("tt", "ss", "ff", "sf", "fs")
    # which corner is an 'extreme' for the spec check, in designers' words
    corner_meaning: dict = field(default_factory=dict)
    nfet_facts: MosFacts | None = None
    pfet_facts: MosFacts | None = None
    res_neg: ResFacts | None = None   # negative-TC (high sheet) resistor
    res_pos: ResFacts | None = None   # positive-TC resistor
    cap_density: float = 0.0          # fF/um^2 of the MIM capacitor
    lmin: float = 0.15
    wmin: float = 0.42
    grid: float = 0.005               # manufacturing grid (um): every drawn length sits on it
    tran_op_options: tuple = ()       # .option words for the oscillator transients' operating point
    tran_settle_start: int = 1        # half periods dropped after the enable in a segmented transient
    tran_settle_supply: int = 0       # and after a supply step (the one the step falls in aside)
    # the start-up after the enable, as a segmented transient's plan predicts it when the half
    # period is known (sim/benches.plan_segments): the crossings it leaves before the first
    # whole half period, counted from 2 us as measure.segments counts, and the time after the
    # enable by which they have happened (or, with none counted, the start-up crossing's time)
    tran_start_crossings: int = 0
    tran_start_time: float = 0.6e-6
    tran_trtol: int = 3               # truncation-error factor of the oscillator transients
                                      # (docs/decisions.md 9: +-35 ppm scatter; 5 and up mis-clock
                                      # the toggle flip-flop); a run that loses its step is
                                      # rerun at 1 (sim/ngspice.run_many)
    output_trtol: int = 1             # the benches that measure the output itself (duty, edge,
                                      # enable): the standard-cell toggle flip-flop is only
                                      # simulated right at 1 (docs/decisions.md 12); the others
                                      # read period and current from the comparator's discharge
                                      # edges, where 3 scatters +-35 ppm

    # ---- supply ---------------------------------------------------------
    # The brief's supply (1.8 V / 1.2 V +-10 %) is a condition the benches run, not a device
    # fact: spec/conditions.toml [supply], read at each use.
    @property
    def vdd_nom(self) -> float:
        return conditions.supply(self.name)["nom"]

    @property
    def vdd_min(self) -> float:
        return conditions.supply(self.name)["min"]

    @property
    def vdd_max(self) -> float:
        return conditions.supply(self.name)["max"]

    # ---- things each kit must define -----------------------------------
    def fmt_len(self, um: float) -> str:
        raise NotImplementedError

    def nfet(self, name, d, g, s, b, w, l, m=1) -> str:
        raise NotImplementedError

    def pfet(self, name, d, g, s, b, w, l, m=1) -> str:
        raise NotImplementedError

    # ---- thick-oxide devices (only where a kit module declares them) ----
    thick: ThickOxFacts | None = None
    # the store's 16 always-on output latches: False = the kit's standard-cell latch (role
    # latch_p), True = the project's own thick-oxide latch (templates/sram_periphery.sp.j2)
    store_latch_thick: bool = False

    def nfet_thick(self, name, d, g, s, b, w, l, m=1) -> str:
        raise KitError(f"{self.name} declares no thick-oxide devices: use a thin-oxide store cell")

    def pfet_thick(self, name, d, g, s, b, w, l, m=1) -> str:
        raise KitError(f"{self.name} declares no thick-oxide devices: use a thin-oxide store cell")

    def thick_model_lines(self, corner: str, mc: bool = False) -> list[str]:
        """Model lines of the thick-oxide devices (added to a deck only where they are used)."""
        return []

    def resistor(self, name, kind, a, b, body, l) -> str:
        """kind: 'neg' or 'pos' (the two flavours of the ladder unit)."""
        raise NotImplementedError

    def mimcap(self, name, top, bot, w, l) -> str:
        raise NotImplementedError

    def model_lines(self, corner: str, mc: bool = False, draw: str = "device", die: int | None = None) -> list[str]:
        """The deck's model lines at `corner`; mc=True: the Monte Carlo's, the process drawn as
        `draw` says ('die': die number `die`, a seed >= 1; benches.Ctx.mc_models passes both)."""
        raise NotImplementedError

    # how a Monte Carlo draws the process (docs/decisions.md 18): 'device', as the kit's
    # statistical sections evaluate in ngspice (process parameters anew per device instance);
    # 'die', once per sample from the kit's process statistics (a kit module that can)
    mc_draws = ("device",)          # a class attribute (not a dataclass field): kit modules override it

    def check_draw(self, draw: str) -> None:
        if draw not in self.mc_draws:
            raise KitError(f"{self.name}: Monte Carlo draw '{draw}' not available: use {', '.join(self.mc_draws)}")

    def mc_seed_lines(self, seed: int | None, draw: str = "device") -> list[str]:
        """Deck lines that fix the Monte Carlo draw (seeds start at 1: sg13g2 refuses 0)."""
        if seed is None or seed < 1:
            raise KitError(f"Monte Carlo seed must be >= 1, got {seed}")
        self.check_draw(draw)
        return [f".option seed={seed}"]

    def sim_env(self) -> dict:
        return {}

    def deck_files(self) -> dict:
        """Files to place beside a deck (name -> text)."""
        return {}

    def run_text(self, deck: str, folder) -> str:
        """The text ngspice runs for `deck` (rendered into `folder`): the deck itself, unless the
        kit module reads its models from elsewhere (sky130: narrowed FET bins)."""
        return deck

    def tc_override_lines(self, temp_c: float, mode: str) -> list[str]:
        """Bench lines that change how resistor TC is simulated (see kit docs)."""
        return []

    tc_modes: tuple = ("model",)

    # ---- standard cells by reference ------------------------------------
    stdcell_spice: str = ""
    # role -> (cell name, {logical pin: cell pin})
    cells: dict = field(default_factory=dict)
    supply_pins: dict = field(default_factory=dict)  # cell pin -> 'vdd' | 'vss'

    def cell_ports(self, cell: str) -> list[str]:
        return _subckt_ports(self.stdcell_path(), cell)

    def stdcell_path(self) -> Path:
        p = pdk_root() / self.stdcell_spice
        if not p.is_file():
            raise KitError(f"standard-cell netlist {p} is missing: check PDK_ROOT")
        return p

    def cell(self, role: str, inst: str, vdd: str, vss: str, **pins) -> str:
        """An X line for a standard cell, pins by logical name (kit pin order from the kit's own netlist)."""
        cellname, pinmap = self.cells[role]
        order = self.cell_ports(cellname)
        nets = []
        for port in order:
            if port in self.supply_pins:
                nets.append(vdd if self.supply_pins[port] == "vdd" else vss)
                continue
            logical = next((k for k, v in pinmap.items() if v == port), None)
            if logical is None or logical not in pins:
                raise KitError(f"{self.name}: cell {cellname} pin {port} not connected in {inst}")
            nets.append(pins[logical])
        return f"X{inst} {' '.join(nets)} {cellname}"


@lru_cache(maxsize=None)
def _cell_table(path: Path) -> dict:
    table = {}
    text = path.read_text(errors="replace")
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I):
        table[m.group(1)] = [t for t in m.group(2).split() if "=" not in t]
    return table


def _subckt_ports(path: Path, cell: str) -> list[str]:
    table = _cell_table(path)
    if cell not in table:
        raise KitError(f"cell {cell} not found in {path}")
    return table[cell]
