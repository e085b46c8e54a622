"""Sizing rules of the 8T trim store as small pure functions (no simulator here).

The benches (benches/store_*.cir.j2) give curves and currents; these functions turn them
into the figures the store's specification holds:

- hold SNM: Seevinck's butterfly, the side of the largest square that fits in the smaller
  lobe between one half-cell's VTC and the mirror of the other's;
- DRV (data-retention voltage): the lowest array supply at which the butterfly still has
  two lobes, i.e. hold SNM > 0: the lowest swept supply shown to hold, walking down from the
  top of the sweep (never the failing supply below it, nor a point between the two);
- the minimum retention supply: the worst DRV (corners, temperatures, Monte Carlo) plus a
  stated margin, rounded up to the supply grid; margins in integer millivolts;
- leakage of the array: cells x the worse of the two stored states per cell;
- the choice of cell sizes: the smallest candidate whose leakage fits its share of the
  budget and whose DRV leaves the retention supply below the kit's nominal supply.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, asdict

import numpy as np

from ..spec import finite


class StoreError(ValueError):
    """Impossible store parameters (one-line message naming the fix)."""


# ----------------------------------------------------------------------------- cell sizes
@dataclass(frozen=True)
class CellSize:
    """Device sizes of the 8T cell (um): pull-up, pull-down, write access, read port."""
    name: str
    pu_w: float
    pu_l: float
    pd_w: float
    pd_l: float
    pg_w: float
    pg_l: float
    rd_w: float
    rd_l: float
    # latch and write access (pu, pd, pg) in the kit's thick-oxide devices; the read port
    # stays thin oxide (it leaks nothing in retention, where its bitline is at 0 V)
    thick: bool = False

    def area_proxy(self) -> float:
        """Sum of gate areas W.L over the 8 devices (um^2): a first-order area/cap measure."""
        return 2 * (self.pu_w * self.pu_l + self.pd_w * self.pd_l + self.pg_w * self.pg_l + self.rd_w * self.rd_l)

    def as_dict(self) -> dict:
        return asdict(self)


def cell_candidates(lmin: float, wmin: float, thick=None) -> list[CellSize]:
    """The sizing sweep: every device at minimum width; latch length L_min, 0.3 um, 0.5 um.

    Minimum width everywhere: the store is written and read once per wake-up, so speed is
    irrelevant and leakage scales with W.  Length is the lever: sub-threshold leakage falls
    with L (less DIBL, less short-channel roll-off) at the cost of area.  Write margin
    needs the access nMOS to overpower the pull-up pMOS: both at the same W/L, the nMOS is
    2-4x stronger (mobility), so equal sizes write.  The read port follows the latch length
    (its off stack leaks from the precharged read bitline).

    thick (the kit's ThickOxFacts, or None): adds candidate "HV", the six latch and write
    devices in thick oxide at their minimum size, the read port thin at L_min.  Where a thin
    oxide's off current saturates in V_DS (sg13g2 lv: ~0.2 nA/um at 27 C, x20 at ff/55 C),
    neither length nor a lower supply buys the factor the budget needs; the thick oxide's
    threshold (~0.7 V) does.  The read port stays thin: in retention its bitline and wordline
    are at 0 V (no V_DS across it), and awake it must discharge the read bitline within
    the read window at the nominal supply.  Write: access nMOS and pull-up at (about) the
    same W/L as in the thin cells, so the nMOS again overpowers the pMOS by mobility."""
    out = []
    for tag, l in (("Lmin", lmin), ("L0p3", max(lmin, 0.3)), ("L0p5", 0.5)):
        out.append(CellSize(tag, wmin, l, wmin, l, wmin, l, wmin, l))
    if thick is not None:
        out.append(CellSize("HV", thick.wmin, thick.lmin_p, thick.wmin, thick.lmin_n, thick.wmin, thick.lmin_n,
                            wmin, lmin, thick=True))
    # unique by length (lmin may already be 0.3 on some kit)
    seen, uniq = set(), []
    for c in out:
        if (c.pu_l, c.thick) not in seen:
            seen.add((c.pu_l, c.thick))
            uniq.append(c)
    return uniq


def candidate(name: str, lmin: float, wmin: float, thick=None) -> CellSize:
    for c in cell_candidates(lmin, wmin, thick):
        if c.name == name:
            return c
    raise StoreError(f"unknown cell candidate '{name}': use one of "
                     f"{', '.join(c.name for c in cell_candidates(lmin, wmin, thick))}")


# ----------------------------------------------------------------------------- output latch
@dataclass(frozen=True)
class OutLatch:
    """Device sizes (um) of the project's own output latch (thick oxide), where a kit's
    standard-cell latch leaks more than the retention budget allows (docs/store.md)."""
    wn: float
    ln: float
    wp: float
    lp: float


def output_latch(thick) -> OutLatch:
    """Every device at the thick oxide's minimum size.  The latch is written once per wake-up
    and then only holds a static code, so speed is irrelevant and off current scales with W
    (and falls with L only slowly: minimum L keeps the gate area, hence the le load, small).
    The feedback is switched (a transmission gate that opens while le is high), so no device
    has to overpower another when the latch is written: no ratio to size.  Timing, checked by
    the pattern benches: the input gate (hv nMOS ~4.5 uA, pMOS ~1.3 uA at ss/-15 C, 1.2 V,
    0.15 um wide) charges the ~2 fF storage node in ~2 ns, within the 6 ns le window."""
    if thick is None:
        raise StoreError("the own output latch is drawn in thick oxide: this kit declares none; use its "
                         "standard-cell latch (kit.store_latch_thick = False)")
    return OutLatch(wn=thick.wmin, ln=thick.lmin_n, wp=thick.wmin, lp=thick.lmin_p)


# ----------------------------------------------------------------------------- butterfly
def _x_along_diagonals(x: np.ndarray, y: np.ndarray, c_grid: np.ndarray) -> np.ndarray:
    """For a monotonic-decreasing curve y(x), the x where it crosses the line x - y = c."""
    c = x - y
    order = np.argsort(c)
    return np.interp(c_grid, c[order], x[order], left=np.nan, right=np.nan)


def butterfly_snm(vin: np.ndarray, out_a: np.ndarray, out_b: np.ndarray) -> tuple[float, float]:
    """Hold SNM lobes (V) of two half-cells swept on the same input.

    Curve A is (vin, out_a); curve B is half-cell B mirrored, (out_b, vin).  A square with
    its corners on the two curves has its diagonal on a line x - y = c, so its side is the
    x-distance of the two curves along that line (Seevinck 1987).  Returns the largest side
    in each lobe (one where A lies right of B, one where it lies left); hold SNM is the
    smaller.  A lobe that does not exist returns 0.  A curve with a point that is not a finite
    number was not measured: (nan, nan), which drv() refuses (undecided).  Python's max/min
    over the curves' extremes keep or drop a NaN by its place, and np.interp reads past one:
    a NaN in out_b gave the full lobes of the clean curve, a NaN in out_a gave 0."""
    vin, out_a, out_b = (np.asarray(x, dtype=float) for x in (vin, out_a, out_b))
    if vin.ndim != 1 or len(vin) < 3:
        raise StoreError("butterfly needs a swept input with at least 3 points")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(out_a)) and np.all(np.isfinite(out_b))):
        return float("nan"), float("nan")
    lo = max((vin - out_a).min(), (out_b - vin).min())
    hi = min((vin - out_a).max(), (out_b - vin).max())
    if hi <= lo:
        return 0.0, 0.0
    c = np.linspace(lo, hi, 2001)
    xa = _x_along_diagonals(vin, out_a, c)
    xb = _x_along_diagonals(out_b, vin, c)
    s = xa - xb
    keep = np.isfinite(s)
    c, s = c[keep], s[keep]
    if s.size < 3:
        return 0.0, 0.0
    # The metastable crossing is where s goes from + to - with rising c (a loop gain above
    # 1 there: for a linear VTC of gain g, s = c (1 - g)/(1 + g)).  A monostable pair (gain
    # below 1 at the crossing) has s going from - to +: no lobes, SNM 0.
    down = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if down.size == 0:
        return 0.0, 0.0
    best = (0.0, 0.0)
    for i in down:
        lobes = (float(max(s[:i + 1].max(), 0.0)), float(max((-s[i + 1:]).max(), 0.0)))
        if min(lobes) > min(best):
            best = lobes
    return best


def hold_snm(vin, out_a, out_b) -> float:
    """The smaller lobe; nan where the butterfly was not measured (min() would drop it)."""
    a, b = butterfly_snm(vin, out_a, out_b)
    return a if not math.isfinite(a) or a <= b else b


@dataclass(frozen=True)
class Drv:
    """A data-retention voltage read from a hold-SNM supply sweep.

    v: the DRV figure (V), a swept supply at which the cell is shown to hold: the lowest
       supply of the run of holding supplies that starts at the top of the sweep.
    fails_at: the supply just below v, where the cell does not hold (SNM <= floor); the true
       DRV lies in (fails_at, v].  None when every swept supply holds: then the DRV is only
       bounded, at most v (the bottom of the sweep), and the figure is that bound.
    """
    v: float
    fails_at: float | None

    @property
    def bounded(self) -> bool:
        """True when every swept supply held: the DRV is at most v, not found."""
        return self.fails_at is None

    def text(self) -> str:
        return f"<= {self.v:.3f}" if self.bounded else f"{self.v:.3f}"


def drv(supplies: list[float], snm: list[float], floor=0.0) -> Drv:
    """Data-retention voltage (the lowest supply at which the cell still holds its data) from
    a hold-SNM supply sweep.  A supply holds where SNM > floor; floor is one figure for every
    supply or one per supply (0: the butterfly has two lobes; the store's benches pass one
    input step of the sampled butterfly, below which a lobe is not resolved: store.snm_floor).
    Walking down from the top of the sweep, the walk stops at the first supply that does not
    hold; the DRV is the supply just above it, the lowest one shown to hold.  Nothing is
    interpolated: between the failing and the holding supply the SNM need not be linear, and
    only the swept supplies are shown to hold or fail (a DRV at the failing supply, or between
    the two, is optimistic by up to one step).  A holding supply below a failing one does not
    count (the walk stopped).

    Every supply holds: Drv(bottom of the sweep, None), a bound (the DRV is at most that).
    No swept supply holds at the top, an empty or unequal sweep, a NaN supply, SNM or floor, a
    repeated supply: StoreError (undecided, never a figure)."""
    floors = list(floor) if np.ndim(floor) else [floor] * len(supplies)
    if not (len(supplies) == len(snm) == len(floors)):
        raise StoreError(f"DRV sweep: {len(supplies)} supplies, {len(snm)} hold-SNM values, {len(floors)} floors: "
                         "the butterfly bench lost points; rerun the cell bench")
    if not len(supplies):
        raise StoreError("DRV sweep is empty: no hold SNM was measured; rerun the cell bench")
    pts = sorted((float(v), float(s), float(f)) for v, s, f in zip(supplies, snm, floors))
    bad = [v for v, s, f in pts if not (math.isfinite(v) and math.isfinite(s) and math.isfinite(f))]
    if bad:
        raise StoreError(f"DRV sweep has a NaN or infinite supply, hold SNM or floor (at {bad} V): "
                         "the butterfly was not measured there; rerun the cell bench")
    if len({v for v, _, _ in pts}) != len(pts):
        raise StoreError("DRV sweep repeats a supply: one hold SNM per supply (check the sweep grid)")
    holds = [s > f for _, s, f in pts]
    if not holds[-1]:
        raise StoreError(f"hold SNM fails at the top of the supply sweep ({pts[-1][0]:g} V): no swept supply "
                         "is shown to hold, the DRV is undecided; widen the sweep or resize the cell")
    for k in range(len(pts) - 1, 0, -1):
        if not holds[k - 1]:
            return Drv(pts[k][0], pts[k - 1][0])
    return Drv(pts[0][0], None)


def mv(v: float) -> int:
    """A supply or margin in integer millivolts: the grid the sweeps and supplies are set on
    (10 and 50 mV steps).  Margins are decided on it, not on binary fractions (0.40 - 0.30 is
    0.10000000000000003, 0.70 - 0.60 is 0.09999999999999998).  NaN: StoreError."""
    if v is None or not math.isfinite(v):
        raise StoreError(f"supply {v!r} is not a number: the figure was not measured")
    return int(round(v * 1000))


def drv_margin(v_ret: float, drv_worst: float) -> float:
    """Retention supply minus the worst DRV, taken in integer millivolts (both lie on the
    supply grid): the margin as the grid has it, exactly k/1000 V."""
    return (mv(v_ret) - mv(drv_worst)) / 1000


def at_least(value, limit: float, resolution: float = 1e-6) -> bool:
    """value >= limit, decided at `resolution` (default 1 uV, far below every supply grid) so
    that a figure on the limit passes whatever its binary rounding; NaN or None: False."""
    if value is None or not math.isfinite(value):
        return False
    return round(value / resolution) >= round(limit / resolution)


def retention_supply(drv_worst: float, margin: float, grid: float = 0.05) -> float:
    """Minimum retention supply = worst DRV + margin, rounded up to the supply grid (decided
    in integer millivolts)."""
    need, step = mv(drv_worst) + mv(margin), mv(grid)
    return -(-need // step) * step / 1000


# ----------------------------------------------------------------------------- leakage
def array_leakage(words: int, bits: int, leak_q0: float, leak_q1: float) -> float:
    """Leakage of a words x bits array if every cell holds its worse state (A)."""
    return words * bits * max(leak_q0, leak_q1)


def leakage_budget(i_osc: float, fraction: float) -> float:
    """The store's leakage budget (A): a fraction of the oscillator's current."""
    if not 0 < fraction < 1:
        raise StoreError(f"leakage fraction {fraction} must lie in (0, 1): fix spec/store.toml")
    return i_osc * fraction


def cell_leak_budget(i_osc: float, fraction: float, n_cells: int, array_share: float = 0.5) -> float:
    """Per-cell leakage budget in retention (A): the array's share of the store's budget
    (half: the other half is the periphery's always-on output latches and margin)."""
    return leakage_budget(i_osc, fraction) * array_share / n_cells


def choose_cell(cands: list[CellSize], worst_leak: dict, worst_drv: dict, cell_budget: float,
                v_nom: float, margin: float) -> tuple[CellSize, bool]:
    """The smallest-area candidate whose worst per-cell retention leakage fits the per-cell
    budget and whose retention supply (worst DRV + margin) is at most half the nominal supply
    (so retention really saves leakage).  worst_leak/worst_drv: candidate name -> figure.
    Returns (cell, True), or, if none fits, (the lowest-leakage candidate, False): the
    caller reports the miss rather than pretending."""
    if not cands:
        raise StoreError("no cell candidates: check cell_candidates()")
    # a candidate's figure that is not a finite number (or a leakage not above zero) decides
    # nothing: nan <= budget is False but -inf or a negative leakage fitted, and min() placed a
    # nan by its order
    bad = [c.name for c in cands if not (finite(worst_leak.get(c.name)) and worst_leak[c.name] > 0
                                         and finite(worst_drv.get(c.name)))]
    if bad:
        raise StoreError(f"cell candidates {bad}: worst leakage or DRV not measured; rerun the sizing sweep")
    ok = [c for c in cands
          if worst_leak[c.name] <= cell_budget and 2 * mv(retention_supply(worst_drv[c.name], margin)) <= mv(v_nom)]
    if ok:
        return min(ok, key=lambda c: c.area_proxy()), True
    return min(cands, key=lambda c: (worst_leak[c.name], c.area_proxy())), False


# ----------------------------------------------------------------------------- organisation
def check_organisation(words: int, bits: int, code_bits: int = 8) -> int:
    """Validate the array size; return the number of address bits."""
    if not isinstance(words, int) or not isinstance(bits, int):
        raise StoreError("words and bits must be integers: e.g. --words 16 --bits 16")
    if words < 2 or words > 16 or words & (words - 1):
        raise StoreError(f"words={words}: use a power of two from 2 to 16 (the store is at most 16 x 16)")
    if bits < code_bits or bits > 16:
        raise StoreError(f"bits={bits}: use {code_bits}..16 bits (the low {code_bits} drive the ladder code)")
    return int(math.log2(words))
