# The 8T trim store: decisions

Brief requirement 4 (issue 5), schematic level on both kits.  Code: `cotile/store.py` (flow,
check, datasheet, planted fault), `cotile/analysis/sram.py` (sizing rules as pure
functions), `cotile/blocks/sram_*.py` + `templates/sram_*.sp.j2`, `store.sp.j2` (netlister),
`benches/store_*.cir.j2` (ngspice control scripts), `cotile/sim/store_stim.py` (the
write / retention / read schedule), `spec/store.toml` (frozen limits with reasons),
`views/store.v` (behavioural model), `datasheets/<kit>/store.md` (last run's figures).

```
make store KIT=sky130        # short form (CI): trimmed 4 x 8 pattern array
make store-long KIT=sg13g2   # sizing sweep + full 16 x 16 pattern array, all leakage corners
```

## Architecture

```
            sdin -> [16-stage shift register, dfrbp] -> sdout            (vdd_p)
                          | q / q_n
            we ---> [write drivers: wbl = q.we, wblb = q_n.we]           (vdd_p)
  a[3:0] -> [decoder: and4 per row] -> wwl = sel.we, rwl = sel.re        (vdd_p)
                          |
            [16 x 16 array of sram8t]                                    (vdd_cell)
                          | rbl (precharged by our pMOS, pre_n)
            [sense inverter per column]                                  (vdd_p)
                          |
            le ---> [output latches dlxtp / dlhq] -> dout[15:0]          (vdd, always on)
```

Three supplies: `vdd_cell` (array, drops to the retention supply), `vdd_p` (loader,
decoder, write drivers, precharge, sense: switched off in retention), `vdd` (the 16
output latches that hold the word read; always on beside the oscillator).  Standard cells
(`sky130_fd_sc_hd`, `sg13g2_stdcell`) are instantiated by reference through `kit.cell(role,
...)`; the roles `and3`, `and4`, `latch_p` were added to the kit modules' `cells` tables
(pins read from the kits' own `.subckt` lines).

While `we` is low both write bitlines of every column are held low (AND with `we`), and
with `vdd_p` off they are at 0 V: in retention no bitline stresses a cell and the read
port's bitline is at 0 V too (the read stack leaks nothing).

**What the word holds.**  `dout[7:0]` is the ladder code N and is wired to the
oscillator's `code0..code7`.  `dout[15:8]` holds ~N, the complement: a word lost in
retention tends to all-0 or all-1 (every cell falls the same way when a too-low supply
comes back), and neither passes `dout[15:8] == ~dout[7:0]`, so the system can tell a
lost trim from a real one and fall back to code 128.  Word 0 is the trim in use; words
1..15 keep the calibration history (the two-point measurement codes and earlier trims).

## Cell

6T latch (pull-up pMOS, pull-down nMOS, two write access nMOS on `wwl`, `wbl`/`wblb`) +
a 2-transistor read port (`rd_drv` gated by q, `rd_acc` gated by `rwl`, onto the
precharged `rbl`).  The read never disturbs the latch, so read SNM = hold SNM and the
cell can be sized for hold and leakage alone.  All devices at minimum width: the store is
written and read once per wake-up, so speed does not matter and leakage scales with W.
Equal W/L for access nMOS and pull-up pMOS writes (nMOS 2-4x stronger by mobility).

The length is chosen by the sizing sweep (`python -m cotile.store --size`, part of `make
store-long`): candidates L_min, 0.3 um, 0.5 um; every corner x -15/27/55 C; the rule
(`sram.choose_cell`) takes the smallest gate area whose worst per-cell retention leakage
fits the array's share of the budget (half of 10 % x 110 nA over 256 cells = 21.5 pA) and
whose retention supply (worst DRV + 100 mV) is at most half the nominal supply.

The sizing sweep rerun with the DRV on the holding side (issue 31; `python -m cotile.store --kit
<kit> --size`, 2026-12-17: sg13g2 33 CPU-s, sky130 262 CPU-s; "worst DRV" over corners only, the
rule's retention supply = that + 100 mV rounded up to 50 mV, leakage per cell at that supply, worst
corner at 55 C):

| kit | candidate | worst DRV (corners) | rule's retention supply: worst leak/cell there | worst leak/cell at VDD | note |
|---|---|---|---|---|---|
| sky130 | L_min 0.15 | 0.50 V | 0.60 V: 606 pA | 1526 pA | the fs-section (fast p) pull-up leak the issue warned of |
| sky130 | L 0.3 | 0.35 V | 0.45 V: 8.12 pA | 29.0 pA | **the rule now chooses it** (below) |
| sky130 | **L 0.5** | 0.45 V | 0.55 V: 5.21 pA | 14.4 pA | frozen: "leak at VDD within the per-cell share" (the rule of the first session) |
| sg13g2 | L_min 0.13 | 0.20 V | 0.30 V: 266 pA | 658 pA | chosen until the fourth session; 12x the share |
| sg13g2 | L 0.3 | 0.25 V | 0.35 V: 1581 pA | 3498 pA | |
| sg13g2 | L 0.5 | 0.25 V | 0.35 V: 2839 pA | 6060 pA | longer is leakier: the lv devices' halo raises V_th at short L |
| sg13g2 | **HV** (latch + write access thick oxide, read port lv L_min) | 0.25 V (Monte Carlo 0.32 V) | 0.35 V: 8.20 pA | 166 pA | chosen and frozen: the only candidate within the 21.5 pA share |

**Open: sky130's frozen cell and the rule disagree.**  `choose_cell` compares each candidate's
leakage *at its retention supply* with the 21.5 pA share; L 0.3 fits it (8.12 pA) and is smaller,
so the rule takes L 0.3 while spec/store.toml freezes L 0.5 (chosen in the first session on the
leakage *at VDD*, where L 0.3's 29 pA misses the share), and `--size` (part of `make
store-long`) exits 1.  It did before issue 31 too: the same sweep with the code of commit
e73cfe2 (DRV on the failing side; run 2026-12-17) chooses L 0.3 (7.76 pA at its 0.40 V).
Not changed here: it is a choice of cell (layout, Liberty, LEF follow it), not of the DRV.

### SG13G2: the thick-oxide latch and output latch (fourth session, issue 5 item 1)

With the thin (lv) cell SG13G2 missed the retention budget 14x: **154.7 nA** at ff/55 C against
11 nA, made of 256 cells x 290.6 pA (74.4 nA) and the 16 always-on output latches
(sg13g2_dlhq_1, 80.3 nA, 5.0 nA each).  Both halves had to go.  The candidates the issue named,
weighed on measured device currents (`W = 0.15 um`, `V_GS = 0`, |V_DS| = 0.4 V; ngspice 45):

| device | tt 27 C | ff 55 C | note |
|---|---|---|---|
| lv nMOS 0.15/0.5 | 0.44 nA | 1.43 nA | longer is leakier here (halo) |
| lv pMOS 0.15/0.13 | 31 pA | 114 pA | |
| hv nMOS 0.15/0.45 (sg13_hv_nmos) | < 1 fA | < 1 fA | below what the solver resolves |
| hv pMOS 0.15/0.40 (sg13_hv_pmos) | 1.3 pA | 8.4 pA | |

- *Lower retention supply*: the lv off current saturates a few kT/q into V_DS (290 vs 265 pA per
  cell between 0.4 and 0.3 V): < 10 %, and nothing for the output latches (they stay at VDD).
- *Longer / stacked lv devices*: longer is leakier at L <= 0.5 um (the sweep above); a stack
  halves the off current at best (the 10T cell of the brief's next release), far from 14x.
- *Source biasing / reverse body bias*: raising the array's source by ~0.2 V gives the lv nMOS
  V_GS < 0, worth roughly a decade, but needs a second regulated rail in retention and does
  nothing for the output latches either.
- **Thick oxide** (kit fact, `cotile/kits/sg13g2.py`, `ThickOxFacts`; minimum L from the kit's
  DRC deck, Gat.a3/a4: nMOS 0.45 um, pMOS 0.40 um): the ~0.7 V threshold takes the nMOS off
  current below anything simulated and the pMOS's 14x below the lv one, at any corner; at 1.2 V
  the hv devices still switch (4.5-19 uA on, 0.15 um wide).  Chosen.

The cell: pull-ups, pull-downs and write access devices in thick oxide at minimum size (candidate
`HV` of `sram.cell_candidates`, offered only where the kit module declares thick-oxide devices;
`choose_cell` takes it because no thin candidate fits the share).  The read port stays thin
(lv, L_min): in retention its bitline and wordline are at 0 V, so there is no V_DS across it,
and awake it has to discharge the read bitline within the read window.  Measured (cell bench,
ci form, fourth session): hold SNM >= 435 mV at 1.2 V, leakage per cell at 0.4 V 8.43 pA at
ff/55 C (was 290.6).  DRV over corners 0.15-0.25 V (worst snfp, and tt/ss/ff at 55 C), Monte Carlo
at snfp -15 C (the thick oxide matches worse): 30 seeds, mean 0.270 V, sigma 0.027 V, max 0.32 V
(seeds 1-8: 0.32 V), so `v_ret` = 0.32 + 0.10 -> 0.45 V by the rule (issue 31, 2026-12-17: DRVs
on the holding side; the fourth session read 0.10-0.20 V and 0.30 V on the failing side and kept
0.40 V; see "Retention supply").

The output latches: the kit's standard-cell latch is lv, so the store draws its own
(`store_olatch` in `templates/sram_periphery.sp.j2`, sizes from `sram.output_latch`: every
device thick oxide at minimum size; `kit.store_latch_thick`): input transmission gate open while
`le` is high, two inverters to `q`, and a switched feedback transmission gate from `q` back to
the storage node while `le` is low (no device overpowers another, so there is no ratio to size).
In retention it holds its word at 1.2 V with **0.12 nA for all 16** at ff/55 C (was 80.3 nA).
SKY130 keeps its thin L = 0.5 um cell and `sky130_fd_sc_hd__dlxtp_1` (retention 2.3 nA).

Result (ci form, this session): SG13G2 retention leakage **2.28 nA** (0.12 nA output latches +
256 x 8.43 pA) against 11 nA: PASS.  Awake-and-idle stays a miss (338 nA against 110 nA:
the lv standard-cell periphery on `vdd_p`, 296 nA; row `sg13g2_store_leak_awake` of `spec/unmet.toml`).

Cost: the thick-oxide cell is larger (gate area 0.43 against 0.16 um^2 per cell; in layout the
thick-oxide layer and its 0.34-0.86 um rules) - SG13G2 is not laid out yet.  A side effect the
retention bench had to learn: the thick-oxide cell forgets slowly (next section).

## Retention supply

**DRV** (`sram.drv`, issue 31): the lowest swept supply at which the cell is shown to hold.
Walking down from the top of the sweep, the walk stops at the first supply that does not hold;
the DRV is the supply just above it (the datasheet gives both: "DRV" and "fails at"), never the
failing supply and never a point interpolated between the two (the SNM need not be linear
there: only swept supplies are shown to hold or fail).  A supply holds where the hold SNM of the
butterfly (two half-cells on one swept input, Seevinck) exceeds one input step of the sampled
butterfly, supply/80 (`store.BUTTERFLY_STEPS`, `store.snm_floor`): a smaller lobe lies between two
samples and its size is the linear interpolation's, not the cell's (see "The DRV's side of the
step" below for the transient holds that agree).  If every swept supply holds, the DRV is only
bounded, at most the bottom of the sweep, and the datasheet writes "<="; if none holds, or a
sweep is empty, ragged or has a NaN, there is no DRV (`StoreError`: the flow stops, never a
figure).  Grids: 50 mV over corners and temperatures (spec/conditions.toml [store] drv_sweep),
10 mV for the Monte Carlo (mismatch sections: sky130 `<section>_mm`, sg13g2
`mos_<c>_mismatch`, fixed seeds from 1, two different half-cells per sample) at the worst-DRV
corner point; several points often share the highest DRV on the 50 mV grid, and the Monte Carlo
then runs at the one with the thinnest lobe at that DRV (`store.worst_drv_key`).  The retention
supply `v_ret` is frozen in `spec/store.toml` as worst DRV + 100 mV rounded up to 50 mV
(`sram.retention_supply`), and row `drv_margin` holds v_ret - worst DRV >= 100 mV on every run,
taken in integer millivolts (`sram.drv_margin`) and compared at 1 uV (`sram.at_least`): in
binary 0.40 - 0.30 is 0.10000000000000003 and 0.70 - 0.60 is 0.09999999999999998; the grid
makes both exactly 100 mV.  Row `drv_hold` holds every DRV the datasheet states in a transient
(below).

### The DRV's side of the step (issue 31, 2026-12-17)

Until this issue `drv()` returned the highest failing supply of the sweep (an interpolation
whose failing end is clipped at SNM 0 lands on it) and called that conservative: it is
optimistic by up to one step (50 mV over corners, 10 mV in the Monte Carlo).  The sky130
datasheet stated 0.400 V at ss -15 C, where a transient hold of the cell loses its state; the
sg13g2 margin row passed at 0.40 - 0.30 = 0.10000000000000003 V with a worst DRV (0.30 V) at
which that sample does not hold.  Case `shared/cases/c-drv-sweep-side` (copied to
`tests/fixtures/c-drv-sweep-side/`, its table as data in `sweeps.toml`) runs through the real
`drv()`, `store.derived` and `store.check` in `tests/test_store_drv.py`, with the margin just at
and just past the limit on each side, for each term (corners, Monte Carlo) in both orders, and a
NaN, empty or undecided sweep.

**Cross-checked by a transient.**  The hold SNM is a static figure; the retention bench
(`cotile/store_retention.py`) can hold the same cell in time.  Held with nominal devices (the
corner's own model section, no mismatch), a 1 x 2 array written 01 and 10 (every cell holds 0
and 1), 200 ms at the supply, woken with the bench's 50 ns ramp (scratch runs of
`store_retention.retention_case(..., seed=None, words=1, bits=2)`, the deck row `drv_hold` now
runs; SNM from the cell bench on a 25 or 50 mV grid; bits lost of 4; 2026-12-17):

| kit | corner, temp | supply: hold SNM (one input step) -> bits lost |
|---|---|---|
| sky130 | ss -15 C | 0.45 V: 32.5 mV -> 0; 0.40 V: 0 -> 2 (the issue's run: 0.425 V, 11.4 mV, kept) |
| sky130 | fnsp -15 C | 0.45 V: 15.5 mV -> 0; 0.425 V -> 0; 0.40 V: 4.5 mV (5.0) -> 2 |
| sky130 | tt -15 C | 0.40 V: 6.0 mV (5.0) -> 0; 0.375 V: 0 -> 2 |
| sky130 | tt 27 C | 0.30, 0.275 V (9.0 mV, 3.4) -> 0; **0.25 V: 0.04 mV (3.1) -> 2** (also with a 20 ms hold); 0.225 V: 0 -> 2 |
| sky130 | tt 55 C | 0.25 V: 15.1 mV (3.1) -> 0; 0.225 V: 0.8 mV (2.8) -> 2 |
| sky130 | ss 27 C | 0.30 V, 0.275 V (5.1 mV, 3.4) -> 0; 0.25 V: 0 -> 2 |
| sg13g2 | snfp -15 C | 0.25 V: 9.9 mV (3.1) -> 0; 0.225 V: 0.1 mV (2.8) -> 2; 0.20 V -> 2 |
| sg13g2 | tt 55 C | 0.225 V: 19.3 mV (2.8) -> 0; 0.20 V: 2.1 mV (2.5) -> 2 |

With "SNM > 0" alone the DRV at sky130 tt 27 C would have been 0.25 V (a lobe of 0.04 mV, a
fraction of one 3.1 mV input step), where the cell loses its state.  Every supply whose SNM
exceeded one input step kept both states (the least: 5.1 mV against a 3.4 mV step), every one
below it lost one (the most: 4.5 mV against 5.0 mV): hence the floor of one step.  What is lost
is always the 1 (each cell written 1 reads 0; checked at sky130 tt 27 C 0.25 V and sg13g2 snfp
-15 C 0.225 V), the way cells far below the DRV fall too (next section: the read port's gate
loads q).

So the project keeps the hold-SNM DRV (the field's static definition; cheap, and it works per
Monte Carlo sample) and cross-checks it: row `drv_hold` holds every DRV the datasheet states in
that transient (`store.drv_hold_flow`; short and long forms: all 15 corner points, ci form: the
worst-DRV point) and fails on any bit lost, a failed run or no run.  The Monte Carlo's DRVs are
not held one by one (a seed draws the butterfly's two half-cells, not an array's cells); the
retention row holds the mismatched array at `v_ret` (seeds 1-3 at the worst point and tt 27 C
seed 1 in the short form).  Cost: ~11-12 CPU-s per deck on sky130 (15 decks: 174 CPU-s in
`make store`), ~1 CPU-s on sg13g2 (15 CPU-s); `make test` runs one deck per kit.

**The worst point and the Monte Carlo.**  With the DRV on the holding side several corner points
share the highest DRV: sky130 ss and fnsp at -15 C (0.45 V), sg13g2 tt/ss/ff at 55 C and snfp at
-15/27/55 C (0.25 V).  The flow used to run the Monte Carlo at the first in the table (sky130 ss
-15 C); it now takes the thinnest lobe at that DRV: fnsp -15 C on sky130 (15.5 against 32.5 mV),
snfp -15 C on sg13g2 (9.9 mV).  There sky130's Monte Carlo reaches **0.48 V** (seeds 1-30:
mean 0.448, sigma 0.019, max 0.48 V; seeds 1-8 max 0.48 V), where ss -15 C had given 0.42 V on
the failing side (not rerun there): fnsp (fast n, slow p) is the skewed corner mismatch pushes
furthest.  sg13g2 at snfp -15 C: seeds 1-30
mean 0.270, sigma 0.027, max **0.32 V** (seeds 1-8: 0.32 V).  (Scratch runs of the store's cell
bench and Monte Carlo, 2026-12-17.)

**Retention hold 200 ms (fourth session).**  The thick-oxide SG13G2 cell keeps its charge far
longer than a thin one: its nodes leak through hv devices (< 1 fA off), and the supply's fall
couples the low node about 0.2 V below ground (measured: q at -0.19 V after the ramp to 0.05 V,
-0.10 V 20 ms later).  At the control supply (0.05 V, mismatch seed 1, 64 bits) it lost at snfp
-15 C 4 bits in 20 ms and 32 in 200 ms and in 1 s; at tt -15 C 26 in 200 ms; at tt 27 and 55 C
32 in 20 ms.  So with 20 ms the retention bench at the cold corner could not have failed (a cell
below its DRV would still have read back right): the retention bench now holds
`T_HOLD_RET` = 200 ms on both kits (its max step follows the hold, so the cost grows ~10-20 %).
The pattern decks keep 20 ms (their cells are nominal; their control runs at tt 27 C).

### Why the old control could not fail, and the retention bench that can

Below its DRV a cell has a single equilibrium.  With nominal devices (every schematic
cell identical and perfectly symmetric) and a simulator without noise, that equilibrium is
the symmetric point and the nodes decay *towards* it without ever crossing: whatever
differential is left when the supply returns regenerates the *old* state.  So the old
pattern-test control (hold at 0.05 V for 200 us) gave every bit back, on the schematic and
on the extraction.  A real cell below its DRV forgets because mismatch (and noise) moves its
single equilibrium to the side it prefers: held long enough, it wakes up in that state
whatever was written.  Measured this run (sky130, 4 x 8 array alone, checkerboard and
its inverse, so every cell holds a 0 and a 1 once: 64 bit-reads per supply):

| kit | corner, temp | devices | hold | bits lost of 64, per hold supply |
|---|---|---|---|---|
| sky130 | tt 27 C | nominal | 200 us | 0.55 V: 0; **0.05 V: 0** (the old control: cannot fail) |
| sky130 | tt 27 C | nominal | 20 ms | 0.55 V: 0; 0.05 V: 32 (every cell wakes with q = 0) |
| sky130 | tt 27 C | mismatch seed 1 | 200 us / 2 ms / 20 ms | 0.05 V: 6 / 32 / 32 |
| sky130 | ss -15 C (worst DRV) | nominal | 20 ms | 0.45 V: 0; 0.40 V: 32; 0.35 V: 32 (nominal DRV 0.40 V) |
| sky130 | ss -15 C | mismatch seed 1 | 20 ms | 0.55 and 0.45 V: 0; **0.40 V: 21** (cells fail one by one); 0.35, 0.30, 0.20 V: 32 |
| sky130 | ss -15 C | mismatch seeds 1, 2, 3 | 20 ms | v_ret 0.55 V: 0, 0, 0; control 0.05 V: 32, 32, 32 (`make store` this run) |
| sky130 | tt 27 C | mismatch seed 1 | 20 ms | v_ret 0.55 V: 0; control 0.05 V: 32 (`make store` this run) |
| sg13g2 | tt -15 C (worst DRV) | nominal | 200 us / 20 ms | 0.05 V: 0 / 32 |
| sg13g2 | tt -15 C | mismatch seed 1 | 20 ms | 0.40, 0.30, 0.20 V: 0; 0.15 V: 3; 0.10 V: 30; 0.05 V: 32 |
| sg13g2 | tt -15 C | mismatch seeds 2, 3 | 20 ms | v_ret 0.40 V: 0, 0; control 0.05 V: 33, 32 |
| sg13g2 | tt 27 C | mismatch seed 1 | 20 ms | v_ret 0.40 V: 0; control 0.05 V: 32 |

(Third-session runs: `v_ret` was 0.55 / 0.40 V, and the DRVs quoted here and in the next
paragraph are of the old reading, the highest failing supply; see "The DRV's side of the step".)

So the reason given for the blind control was half right.  The hold was the main fault: at
0.05 V a cell needs ~2 ms to lose its differential, and 200 us left most of it (nominal and
with mismatch alike).  The nominal cell is not perfectly symmetric (the read port hangs on q
only) and does forget once the hold is long enough, but it forgets all in the same way and
exactly at its nominal DRV; with mismatch each cell fails at its own supply near the DRV
(sky130 ss -15 C, 0.40 V: 21 of 64; sg13g2 tt -15 C, 0.15 V: 3 of 64), as the butterfly
Monte Carlo predicts (worst sampled DRV 0.42 V and 0.15 V), and far below it sg13g2's cells
wake in mismatch-chosen states that differ from seed to seed.

Two things make the bench able to fail: (1) the **hold length**: at 0.05 V the nodes need
about 2 ms to reach the single equilibrium (200 us: most of the differential left); the
hold costs few time points (nothing moves), so it is **20 ms** everywhere (retention bench
and pattern decks); (2) the **kit's Monte Carlo mismatch** (`kit.model_lines(corner,
mc=True)` + `kit.mc_seed_lines(seed)`: tt = process + mismatch, other corners = the
corner's mismatch section; every transistor its own draw), so that near the DRV each cell
fails at its own supply, as the butterfly Monte Carlo predicts.  Far below the DRV the
wake-up state is not random: the read-port gate loads q (and not qb), so q charges slower
on the supply ramp and most cells wake with q = 0 (sky130: all of them; sg13g2: all but
a few whose mismatch wins).  That is the same direction for every cell, the case the
word's complement half (`dout[15:8] = ~dout[7:0]`) is there to detect.

The retention bench (`cotile/store_retention.py`, `benches/store_retention.cir.j2`): the
array alone (no periphery: nothing else holds data in retention, and the kit's standard-cell
library need not be parsed), written through its write ports at the nominal supply, write
bitlines and wordlines then at 0 V, `vdd_cell` ramped (50 ns) to the hold supply, held
20 ms, ramped back, and q of every cell read 100 ns later.  Each deck holds at `v_ret` and at
the control supply (`control_supply` in spec/conditions.toml [store]) = 0.05 V (9x below sky130's
worst corner DRV and 5x below sg13g2's, 3x below the lowest corner DRV of either, 0.15 V).
`make store`: seeds 1-3 at the worst-DRV corner and temperature and seed 1 at tt 27 C
(4 x 8); `--long`: seeds 1-10 on the 16 x 16 array.  Spec row `retention`: no bit lost at
`v_ret`; the `control` row fails unless *every* retention deck and the pattern deck held at
0.05 V lose data.  `make test` runs a trimmed form (`test_retention_holds_at_v_ret_and_the_control_loses_data`:
one deck per kit at its worst-DRV point, about 35-45 CPU-s each) that fails if the control
stops losing data (fewer than a quarter of the bits).

Numerical traps found on the way (each measured, each fixed):
- with 5-20 ns steps over the 50 ns wake ramp the latches landed on their metastable point
  (both nodes ~0.72 V) and stayed there: the trapezoidal rule does not grow an unstable mode
  once the step is long against its time constant (32 of 32 "lost" at 0.3 V, tt, where the
  cells hold).  A *step guide* (dummy PWL source into 1 Gohm with a corner every 1 ns over
  the ramps and the settle) fixes it;
- PWL times written with 6-7 digits and `numdgt=5` in the decks: at 20-40 ms the time grain
  is 0.1-1 us, coarser than a clock edge or a read (the loader shifted garbage after the
  first hold).  Times are written with 12 digits and the decks print 12.

### The pattern test

The pattern test (`store.pattern_case`) drops `vdd_cell` to `v_ret` for 20 ms (50 ns ramps)
with `vdd_p` off; it proves the write, read and supply-sequencing paths of the whole store
(periphery included) at `v_ret`, with nominal devices; the retention bench above proves the
retention with mismatch.  Max step 20 us (the hold); a step guide keeps the step at 1 ns
whenever the loader, a write or a read is active (without it one flip-flop captured wrong at
ss/-15 C).  Every deck also reads the loader's stages after each word and every word back.
A deck whose wave stops before the stimulus's end, lacks a read column or holds a level that
is not a number, or whose stimulus planned no read, reads nothing (`store.unreadable`: ok
False, no error count, the row fails; issue 32), as the retention bench's and the top-level
bench's reads do.

**The checker-inverse miss (0x51 for 0x55, word 3, tt, schematic, in the layout run) was
numerical.**  The loader's stages at that write already held 0x51: stage 2 had not captured
its bit, so a wrong word was written (the retention was innocent).  The same deck rerun with
`option trtol=1` (default 7) captured 0x55 and read every word right (343 CPU-s instead of
208).  The store's transients now run at trtol=1 (`store.TRAN_OPTIONS`).

Frozen values (raised 2026-12-17 by the rule, issue 31; no limit changed): sky130 `v_ret` =
**0.60 V** (worst DRV 0.48 V, the Monte Carlo at fnsp -15 C, + 0.1 V, rounded up); it was 0.55 V,
from a Monte Carlo DRV of 0.42 V read on the failing side at ss -15 C, which leaves 0.07 V with
the DRV on the holding side.  sg13g2 `v_ret` = **0.45 V** (Monte Carlo 0.32 V at snfp -15 C +
0.1 V); it was 0.40 V, which leaves 0.08 V.  Why raise rather than list the miss: `v_ret` is a
design value the rule of spec/store.toml gives, not a limit of the brief (which asks for "a
reduced supply": 0.60 of 1.8 V and 0.45 of 1.2 V still are, and `choose_cell` keeps at most half
the nominal supply); raising it eases no limit (`drv_margin` keeps its 100 mV) and costs
retention leakage, re-measured at the new supply in this run (`make store`, 2026-12-17): sky130
2.37 nA (2.32 nA at 0.55 V), sg13g2 2.34 nA (2.28 nA at 0.40 V), against 11 nA.  Keeping the
old supplies would leave the store below its own margin for a few per cent of leakage.  The
retention and pattern rows now hold the store at the new supplies.  History: with the thin cell
sg13g2's `v_ret` was above what the rule asked (0.15 V + 0.1 V = 0.25 V; lowering it bought
< 10 % of the leakage, the lv off current saturating a few kT/q into V_DS); with the thick-oxide
cell the old rule gave 0.40 V (Monte Carlo 0.30 V, failing side) and the margin row passed at
exactly 0.100 V (in binary 0.10000000000000003) with the DRV on the failing side (above).

## Leakage budget

- Retention (the state the store lives in): at most **10 % of the oscillator's 110 nA**
  at the worst corner and 55 C: the brief wants the subsystem's current "of the order of
  100 nA" and within 2x over temperature; the store may add a tenth.  Counted: what `vdd`
  (output latches) and `vdd_cell` (array) deliver; `vdd_p` is off.
- Awake and idle (loading or reading, microseconds per wake-up): at most **1 x 110 nA**.
- Array leakage = 256 x the cell bench's worse state at the same supply, corner and
  temperature, with the bitline levels the periphery holds (write bitlines 0, read
  bitline at `vdd_p` awake, 0 in retention).  Periphery from the 16 x 16 periphery netlist.
  The check adds the worst periphery and the worst array over corners (they need not share
  a corner): conservative.
- Every worst case the store's check takes (the worst DRV and the least hold SNM over the
  corner points and the Monte Carlo samples, the worst periphery and the worst cell at 55 C)
  is decided only where every point gave a finite figure, a leakage only where it is above
  zero (`store.worst_of`, issue 32): a point that read NaN, +-inf or a negative current, or a
  leakage corner that failed or has no 55 C point, leaves the row undecided (FAIL), never the
  worst of the others.  A cell's leakage is NaN where either state's is, or where the leakage
  sweep did not reach the supply.  tests/test_worst_case.py plants one point just past each
  limit with the rest inside, in both orders; tests/test_mutations.py swaps min and max in
  copies of `cotile/store.py` and requires those tests to notice.

## Benches and their cost (2 parallel ngspice)

Three forms (`store.run_flow(kit, form=...)`): **ci** (`make test`:
`test_store_ci_form_meets_its_spec_and_catches_the_fault`, both kits; `python -m cotile.store
--ci`), **short** (`make store`, writes the datasheet; not in `make test`: 9.1 and 20.6 CPU-min
on sky130 and sg13g2, measured 2026-12-17, docs/decisions.md 16),
**long** (`make store-long`).

| bench | ci form (`make test`) | short form (`make store`) | long form |
|---|---|---|---|
| cell: butterfly, DRV, leakage per state | 5 corners x 3 temps | same | same |
| Monte Carlo (hold SNM, DRV) | 8 seeds | 8 seeds | 30 seeds |
| periphery leakage (16 x 16) | ff, 55 C | ff, 55 C | 5 corners x 3 temps |
| serial loader | read from the stages after every word of the pattern deck | same, three decks | + dedicated decks at the supply edges |
| pattern test (write, retention at v_ret, read) | 4 x 8, one deck at the worst-DRV corner and temperature: the shift pattern and its inverse, each held 20 ms at v_ret | 4 x 8, tt 27 C / worst DRV / ff 55 C: all-0, all-1, checkerboard, inverse, walking one | 16 x 16, tt and worst-DRV corner |
| planted fault (open read wordline) | the faulty word (1 in the faulty bit 5 and below, 0x3f: six loader clocks) written and read, no hold between | all-1 round, held at v_ret | all-1 round, held at v_ret |
| retention bench (array alone, mismatch, 200 ms at v_ret and 0.05 V) | 4 x 8, seed 1 at the worst-DRV point | 4 x 8, seeds 1-3 there + tt 27 C seed 1 | 16 x 16, seeds 1-10 |
| retention-collapse control (data must be lost at 0.05 V) | the retention deck | + the pattern deck | + the pattern deck |
| DRV hold (1 x 2 array, nominal devices, 200 ms at the stated DRV; row `drv_hold`) | the worst-DRV point | every corner point (15) | every corner point (15) |

**Why the ci form still checks.**  Each bench runs once, where it can fail: the cell over every
corner and temperature (DRV, SNM, leakage: cheap), the Monte Carlo at the worst-DRV point, the
leakage at its spec point, the retention deck with mismatch at the worst-DRV point with its
control (which must lose at least a quarter of the bits), one pattern deck through the whole
store (loader, decoder, write drivers, array at v_ret, precharge, sense, output latches) at the
corner where the retention margin is thinnest, and the planted fault.  The planted fault (an
opened read wordline) loses the read, not the data, so its ci deck runs only what catches it:
from the loader's reset, the fewest clocks that put a 1 in the faulty bit (six for bit 5), the
write, and the read at once (`spec/conditions.toml` `fault_hold = false`; the short and long forms
still hold it at v_ret).  The fault-free store is held at v_ret by the pattern deck.  The pattern deck's cost
is the loader: with `trtol=1` a shifted word costs ~380 time points on sky130 and ~1200 on
sg13g2 (a point of the 4 x 8 store: ~40 ms), so the ci pattern uses words one clock apart
(`patterns()["shift"]`: 0x4b, 0x96, 0x2d, 0x5a and their inverses, `Stim.write(min_shift=True)`:
the loader goes from one word to the next in one clock, 20 clocks in place of 64) chosen so that
the four words differ (a wrong row decoded shows) and the eight columns' values over the words
differ (two columns swapped or merged show); every cell holds a 0 and a 1.  The loader is still
read after every word, and the first word of each round is shifted through 7-8 stages.  The
hold takes a max step of T_HOLD/50 (50 points instead of 1000; nothing moves at v_ret with
nominal devices).  What the ci form leaves to `make store`: the other pattern corners, the
walking one, more retention seeds and the pattern deck's own control.

Measured ci form (this session, ngspice CPU-s, machine under load ~25):

| kit | cell | Monte Carlo | retention | leakage | pattern | fault | total |
|---|---|---|---|---|---|---|---|
| sky130 (`python -m cotile.store --ci`) | 43 | 40 | 19 | 27 | 113 | 52 | **294 (4.9 min)**, 211 s wall |
| sky130 (`pytest`, heavier load) | 65 | 54 | 38 | 43 | 129 | 56 | 385 (6.4 min) |
| sg13g2 (`--ci`, hold step 20 us) | 29 | 23 | 27 | 11 | 409 | 167 | 666 (11.1 min) |
| sg13g2 (`pytest`, hold step 400 us) | 38 | 26 | 39 | 15 | 403 | 147 | **669 (11.1 min)**, 496 s wall |

Measured again 2026-12-17 (issue 34; `taskset -c <core> pytest -s
tests/test_store.py::test_store_ci_form_meets_its_spec_and_catches_the_fault`, ngspice CPU-s per
deck group from the runner's ledger).  "Quiet": `COTILE_JOBS=2` on two cores, the rest of the
machine nearly idle.  "Side by side": the commit before the change and this one at the same time,
`COTILE_JOBS=1`, one core each, the other cores busy with other work (load 5-20):

| run | kit | cell + DRV hold | Monte Carlo | retention | leakage | pattern | fault | total |
|---|---|---|---|---|---|---|---|---|
| before, quiet | sky130 | 6.5 | 5.2 | 16.8 | 55.2 | 132.7 | 51.7 | **268 (4.5 min)** |
| before, quiet | sg13g2 | 10.1 | 8.6 | 32.8 | 17.6 | 419.9 | 117.6 | **607 (10.1 min)** |
| before, side by side | sky130 | 5.7 | 5.0 | 11.0 | 48.5 | 133.3 | 48.7 | 252 (4.2 min) |
| after, side by side | sky130 | 5.4 | 4.6 | 11.0 | 49.5 | 133.5 | **37.1** | 241 (4.0 min) |
| before, side by side | sg13g2 | 7.0 | 6.1 | 33.6 | 18.4 | 372.2 | 120.1 | 557 (9.3 min) |
| after, side by side | sg13g2 | 6.3 | 5.9 | 30.3 | 22.5 | 375.6 | **79.9** | 521 (8.7 min) |

Only the fault deck changed (the hold dropped, 6 loader clocks instead of 8): 1557 against 806
time points on sky130 (~19 CPU-s of each run is the parse, "Subckt and Param expansion" of a copy
of the deck with its control section emptied), 2947 against 1878 on sg13g2.  Every figure the test
prints is the same before and after.  Where the rest goes: sg13g2's pattern deck alone (370-420
CPU-s) is more than the 5 CPU-minute target for both kits; sky130 parses its kit models for ~19
CPU-s per 4 x 8 store deck and ~50 CPU-s of the leakage deck's 55 (its 16 x 16 periphery).
Since 2026-12-18 ngspice runs the sky130 decks with their FET cards narrowed to the bins the
deck's devices use (cotile/kits/sky130_bins.py, docs/top.md): on copies of the CI decks with
the control section emptied (ngspice 45, one core), expansion + parsing 22.0 -> 2.1 CPU-s for
the 4 x 8 pattern deck and 47.1 -> 3.1 for the leakage deck.  The narrowed files keep every card
that fits a device, so ngspice picks the same bins: tests/test_kit_facts.py runs a deck both ways
and gets the same wave byte for byte, as did a copy of the top-level phase-1 deck (docs/top.md);
the store decks' own waves were not compared.

So sky130 fits the 3-5 CPU-minute target on a quiet machine (CPU seconds grow with the load
here: ~25 on 8 cores); **sg13g2 does not (11 min)**.  Its pattern deck has 10 428 time points
against sky130's 5 036 (shift 3 518, read 2 851, write 2 112, supply ramps 1 759: ~176 points
per loader clock and ~356 per read; sg13g2's PSP standard cells run at `chgtol=1e-16` and
`trtol=1`, both needed, see below).  Before this session the store added nothing to `make test`
but the retention decks (~1.5 CPU-min) and skipped the rest; now it adds ~16-18 CPU-min for both
kits (`pytest tests/test_store.py tests/test_store_liberty.py tests/test_store_views.py
tests/test_spec.py`: 34 passed, 3 skipped, 14 min 21 s wall, 17.6 CPU-min of Python + ngspice).
Next for sg13g2: a 2-word read round (the reads dominate after the shifts) or a looser
`chgtol` tried on this deck alone.

Simulator settings: max step 20 us with the 1 ns step guide (ci: T_HOLD/50), 0.5 ns edges, `trtol=1`, 12-digit times (see above).
Parsing a sky130 deck (models and the whole hd library) costs ~5 CPU-s (measured this session;
the ~35 s noted earlier was wall time on a loaded machine); rounds are grouped two per deck.  SG13G2 transients need
`option chgtol=1e-16` (kit module, store section): with the defaults the loader stopped
("timestep too small"); `rshunt=1e12` + `method=gear` ran faster but let an unselected cell
jump state in 0.15 ns with no stimulus, a numerical artefact that read as a pattern failure.
The shift clock is 5 ns (200 MHz) in the benches: the cells and flip-flops capture at it on
every corner run; a real loader runs far slower.

## Planted fault

`store.plant_faults(kit)` writes the fault-free 4 x 8 store netlist into a scratch folder
(`build/<kit>/faults/store`) and a copy of it patched by `cotile/fault_patches.py` (OPEN_RWL, a
deliberate test bug whose banner heads the copy): the cell at (row 3, bit 5) becomes
`sram8t_open_rwl`, whose read access gate sits on its own node with 1 Tohm to ground instead of
rwl.  It runs the all-1 round on both: caught = the faulty array reads a wrong bit and the good
one reads none.  The netlister itself has no fault switch.  The flow runs the same patch on
every `make store` (deck `planted_open_rwl`); `tests/test_store.py` asserts it, and that the
patch fails (PatchError) where its cell is not in the array.

## Views

`views/store.v`: behavioural model, same pins and protocol (plus `ret`, the retention
phase).  `tests/cases/store_tb.v` runs the five patterns through write / retention /
read; `tests/test_store.py` runs it in iverilog, and a copy of it patched with the planted
fault (`fault_patches.OPEN_RWL_VERILOG`: word WORDS-1, bit 5 always reads 0), which must report
errors.  The view itself holds no fault.

### LEF view (sky130, fourth session)

```
make store-lef KIT=sky130      # views/store_sky130.lef from the laid-out 16 x 16 store (~10 CPU-s)
```

`cotile/signoff/store.write_lef` draws the 16 x 16 store (the same drawing the sign-off checks;
drawing only, if `make store-layout` has not left a GDS in the build) and writes its LEF through
the oscillator's writer, `cotile/blocks/osc_views.write_lef` (no second LEF writer).  The writer
gained two arguments, defaults unchanged for the oscillator: `directions` (pin -> DIRECTION/USE:
the three supplies POWER, vss GROUND, dout0..15 and sdout OUTPUT, the rest INPUT) and
`access="corridor"`: the store's pins are met3 at the right edge and `vdd_cell` on its met2
strap 2.5 um inside, so every routing layer (li1, met1-met4) is obstructed over the whole block
except, per pin, a corridor of the pin's height from the pin to the right edge, and the writer
checks in the GDS that no other shape of that layer lies in a corridor (else it raises).
Result: SIZE 142.455 x 278.830 um, 32 pins, 133 rectangles, 8 kB.

Tests (`tests/test_store_views.py`, ~10 CPU-s): OpenROAD (`openroad`) reads the kit's
technology LEF (kit fact `tech_lef`, `sky130_fd_sc_hd__nom.tlef`), the store's LEF and
`views/store_sky130_tt.lib` without error, the master's size is the LEF's, and every port of the
store netlist's `store_16x16` and every Liberty pin is a LEF pin with its direction; the same
check run on the LEF with `dout7` removed reports exactly "missing pin dout7"; and a fresh LEF
from the present layout code equals the committed one (stale view fails).

### Liberty view (issue 5 item 6; re-made at the spec points, issue 36)

```
make store-lib KIT=sky130      # python -m cotile.views.liberty: 96 CPU-min (3 libraries, 2026-12-17, 2 cores)
make store-lib KIT=sg13g2      # 225 CPU-min (3 libraries, 2026-12-18, 4 cores)
python -m cotile.views.liberty_check --kit sky130 --write   # the independent check, its readings kept for make test
```

`cotile/views/liberty.py` characterises the serial interface in ngspice
(`benches/store_lib.cir.j2`: the store's own 4 x 16 periphery netlist, which has the same
16-stage loader and sdout driver as 16 x 16, kit cells by reference from `$PDK_ROOT`) and
writes one small library per point of `spec/conditions.toml` `[liberty]`,
`views/store_<kit>_<tt|ss|ff>.lib` (Liberty holds one operating condition per library):

| library | device corner | temperature | supply | sky130 | sg13g2 |
|---|---|---|---|---|---|
| tt | typical | 27 C | nominal | 1.8 V | 1.2 V |
| ss | slow | -15 C | VDD min (nominal - 10 %) | 1.62 V | 1.08 V |
| ff | fast | 55 C | VDD max (nominal + 10 %) | 1.98 V | 1.32 V |

so a timing check with ss and ff bounds the delays over the brief's supply and the store's
-15..55 C range.  Each header also states the store's retention supply (`v_ret` of
`spec/store.toml`: sky130 0.60 V, sg13g2 0.45 V since issue 31); no library characterises
retention (its leakage is the store datasheet's `leak_ret` row).  Entries:

- sdin setup and hold to the rising sclk edge for each data edge, named as Liberty does by the
  data pin's edge (setup rise: data rising before the edge, a 1 captured; hold rise: data rising
  after it, a 0 held): the data edge swept in 20 ps steps, then in 2 ps steps around the coarse
  limit (a second deck, simulator points forced every 10 ps around each test edge), each test
  edge after a reload edge that captures the opposite value; the constraint is the least
  distance of the run of passing points (right value captured, clock-to-q at most 10 % above
  its value with the data half a period away);
- sclk -> sdout delay (50 %) and sdout transition (20-80 %), rise and fall, into 10 fF;
- sclk and sdin capacitance: the charge their source delivers over a rising edge / VDD;
- leakage of the whole 16 x 16 store awake and idle, per rail: vdd (the output latches),
  vdd_p (the rest of the periphery and the read bitlines, which the precharge feeds) and
  vdd_cell (the array), each with 256 x the cell bench's worse state for that rail;
- area: the committed LEF's (sky130); 0 on sg13g2 (not laid out, row
  `sg13g2_store_liberty_area`).
Scalar tables (one input edge, 60 ps 20-80 %, one load): the port is a slow configuration
port.  Pins other than sclk, sdin, sdout, rst_n are declared with their direction only.  A
figure that is not a finite number stops the writer with one line and writes no library.

sky130, `python -m cotile.views.liberty --kit sky130` (what `make store-lib` runs) pinned to two
cores, 2026-12-17: the six serial-interface decks ran (coarse 680-755, fine 940-1286 CPU-s
each; 84 min wall, the two cores shared with the sg13g2 run for half of it), then the run stopped reading tt's fine hold-fall sweep (a clock edge whose
midpoint fell on a forced simulator point was not seen: mended in `_crossings`), and ss's and
ff's fine hold-fall sweeps passed down to their last point (now bounded by the coarse point
that failed).  `python -m cotile.views.liberty --kit sky130 --reuse` then read those six decks
from their folders (same decks, same stimuli), ran the leakage decks (158 CPU-s) and wrote the
libraries: 96 CPU-min in all.

| library | setup r / f (ps) | hold r / f (ps) | sclk->sdout r / f (ps) | sdout trans r / f (ps) | C sclk / sdin (fF) | leakage vdd / vdd_p / vdd_cell = total (nW) | ngspice CPU coarse + fine (s) |
|---|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 44 / 90 | -28 / -46 | 317.3 / 356.5 | 60.8 / 36.6 | 20.89 / 1.07 | 0.597 / 3.032 / 2.791 = 6.420 | 722 + 1238 |
| ss -15 C 1.62 V | 80 / 174 | -42 / -58 | 507.1 / 589.1 | 98.8 / 50.1 | 19.43 / 1.01 | 0.369 / 2.097 / 2.079 = 4.545 | 680 + 1286 |
| ff 55 C 1.98 V | 30 / 62 | -20 / -38 | 237.9 / 252.7 | 52.3 / 30.1 | 22.49 / 1.15 | 2.546 / 8.482 / 4.706 = 15.734 | 755 + 940 |


**sg13g2**, `python -m cotile.views.liberty --kit sg13g2` (what `make store-lib` runs), started
2026-12-18 00:50 UTC on four cores (an earlier start on 2026-12-17 was stopped unfinished):
coarse decks 1826-1945 CPU-s, fine decks 2581-2669, leakage decks 7-10; 225 CPU-min in all,
78 min wall.

| library | setup r / f (ps) | hold r / f (ps) | sclk->sdout r / f (ps) | C sclk / sdin (fF) | leakage vdd / vdd_p / vdd_cell (nA) |
|---|---|---|---|---|---|
| tt 27 C 1.2 V | 120 / 118 | -48 / -24 | 282.2 / 261.2 | 60.07 / 1.72 | 0.002 / 17.635 / 0.302 |
| ss -15 C 1.08 V | 204 / 214 | -64 / -28 | 446.5 / 408.3 | 56.86 / 1.63 | 0.000 / 0.991 / 0.028 |
| ff 55 C 1.32 V | 86 / 74 | -42 / -18 | 196.5 / 187.1 | 62.83 / 1.81 | 0.434 / 382.137 / 5.511 |

The independent check of them (`python -m cotile.views.liberty_check --kit sg13g2 --write`,
2026-12-18: tt 155, ss 155, ff 141 CPU-s): tt and ss hold every entry; ff holds every entry but
the vdd rail's leakage, 0.573 nW in the library against 0.287 nW in the check, whose idle point
lands with the 16 output latches at 0.  The latches leak on vdd by the state the last read left,
and at sg13g2 ff the two states differ by about 2x; neither bench takes the worse of them (the
open point below).  spec/unmet.toml `sg13g2_store_liberty_ff_vdd_leak` lists it, and `make test`
holds it as the listed miss.  (The fourth session's sg13g2 libraries, all at 1.2 V, are
replaced.)  Their numbers (fourth session, `make store-lib KIT=sg13g2`, 70 CPU-min on
the loaded machine, 20 ps sweep without the fine pass):

| corner | setup r / f (ps) | hold r / f (ps) | sclk->sdout r / f (ps) | sdout trans r / f (ps) | C sclk / sdin (fF) | leakage awake: vdd / vdd_p / vdd_cell = total (nW) | retention (nA) | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 120 / 120 | -20 / -40 | 282 / 261 | 31 / 27 | 60.07 / 1.72 | 0.00 / 20.10 / 1.42 = 21.53 | -0.02 | 972 |
| ss -15 C | 160 / 160 | -20 / -40 | 341 / 312 | 35 / 32 | 57.97 / 1.65 | 0.00 / 1.98 / 0.08 = 2.06 | -0.11 | 1658 |
| ff 55 C | 120 / 100 | -20 / -40 | 230 / 218 | 25 / 24 | 62.44 / 1.79 | 0.24 / 354.61 / 50.90 = 405.75 | 2.28 | 1594 |

The `area` of the sg13g2 libraries is 0 (not laid out on this kit).  The negative retention
figures at tt and ss are the resolution of the leakage bench's retention method (a 30 ns average
of the supply current 120 ns after `vdd_p` falls: the last settling of the output latches'
nodes shows as +-0.05-0.1 nA when the true leakage is pA), far below the 11 nA budget; the
spec point (ff 55 C) reads 2.28 nA as in the store check.  OpenSTA reads all three.

The independent check (`cotile/views/liberty_check.py`, in `make test` through
`tests/test_store_liberty.py`) reads each committed library with a Liberty reader of its own
and holds every entry against two decks of its own per library, at the library's point:
`benches/store_lib_check_leak.cir.j2` (the 16 x 16 store, the array folded into a group of
256 cells holding 0 and one holding 1 on their own supplies and bitline ammeters: leakage per
rail of each state from one operating point, reached by a sweep of rst_n; then the input
charge of sdin and sclk) and `benches/store_lib_check_timing.cir.j2` (the periphery of the
2 x 8 store: the same loader stage and sdout driver; clock to sdout and its transitions, and
each constraint tried at its value + 4 ps, which must pass, and at its value - 6 ps, which must
fail, by its own .meas).  Tolerances: delay 3 %, transition 5 %, capacitance 10 %, leakage
10 % (at least 1 pA x VDD, ngspice's current resolution).  They catch a doubled entry of every
type, a rise/fall swap wherever the two differ by more than twice the tolerance (every library
has such a pair), a rail written with the cells' better state where the two states differ by
more than twice the tolerance, a setup or hold doubled (sky130 tt, rerun), and a group removed
(tests/test_store_liberty.py plants each on copies).  The check's readings (2026-12-17, the
committed libraries):

| library | entry | library | check |
|---|---|---|---|
| sky130 tt | cell_rise | 317.3 ps | 317.5 ps |
| sky130 tt | cell_fall | 356.5 ps | 356.5 ps |
| sky130 tt | rise_transition | 60.8 ps | 60.7 ps |
| sky130 tt | fall_transition | 36.6 ps | 36.5 ps |
| sky130 tt | C sclk | 20.892 fF | 21.369 fF |
| sky130 tt | C sdin | 1.068 fF | 1.094 fF |
| sky130 tt | leakage vdd | 0.5970 nW | 0.5970 nW (cells 0: 0.5970, 1: 0.5970, output latches at 0) |
| sky130 tt | leakage vdd_p | 3.0321 nW | 3.0321 nW (cells 0: 3.0128, 1: 3.0321) |
| sky130 tt | leakage vdd_cell | 2.7909 nW | 2.7909 nW (cells 0: 2.7909, 1: 2.7909) |
| sky130 tt | setup rise | 44.0 ps | +4 ps: push-out 6.2 %; -6 ps: push-out 19.3 % |
| sky130 tt | setup fall | 90.0 ps | +4 ps: push-out 3.7 %; -6 ps: push-out 18.3 % |
| sky130 tt | hold fall | -46.0 ps | +4 ps: push-out 8.0 %; -6 ps: push-out 15.9 % |
| sky130 tt | hold rise | -28.0 ps | +4 ps: push-out 0.5 %; -6 ps: no capture, wrong value |
| sky130 ss | cell_rise | 507.1 ps | 507.1 ps |
| sky130 ss | cell_fall | 589.1 ps | 589.1 ps |
| sky130 ss | rise_transition | 98.8 ps | 98.8 ps |
| sky130 ss | fall_transition | 50.1 ps | 50.1 ps |
| sky130 ss | C sclk | 19.435 fF | 19.470 fF |
| sky130 ss | C sdin | 1.006 fF | 1.002 fF |
| sky130 ss | leakage vdd | 0.3688 nW | 0.3688 nW (cells 0: 0.3688, 1: 0.3688, output latches at 1) |
| sky130 ss | leakage vdd_p | 2.0969 nW | 2.0341 nW (cells 0: 2.0341, 1: 2.0341) |
| sky130 ss | leakage vdd_cell | 2.0791 nW | 2.0791 nW (cells 0: 2.0791, 1: 2.0791) |
| sky130 ss | setup rise | 80.0 ps | +4 ps: push-out 8.5 %; -6 ps: push-out 13.0 % |
| sky130 ss | setup fall | 174.0 ps | +4 ps: push-out 5.7 %; -6 ps: push-out 13.9 % |
| sky130 ss | hold fall | -58.0 ps | +4 ps: push-out 9.0 %; -6 ps: push-out 13.6 % |
| sky130 ss | hold rise | -42.0 ps | +4 ps: push-out 1.0 %; -6 ps: push-out 37.8 % |
| sky130 ff | cell_rise | 237.9 ps | 237.8 ps |
| sky130 ff | cell_fall | 252.7 ps | 252.7 ps |
| sky130 ff | rise_transition | 52.3 ps | 52.2 ps |
| sky130 ff | fall_transition | 30.1 ps | 30.3 ps |
| sky130 ff | C sclk | 22.492 fF | 22.821 fF |
| sky130 ff | C sdin | 1.149 fF | 1.172 fF |
| sky130 ff | leakage vdd | 2.5459 nW | 2.5459 nW (cells 0: 2.5459, 1: 2.5459, output latches at 1) |
| sky130 ff | leakage vdd_p | 8.4824 nW | 8.4825 nW (cells 0: 8.1817, 1: 8.4825) |
| sky130 ff | leakage vdd_cell | 4.7061 nW | 4.7061 nW (cells 0: 4.7061, 1: 4.7061) |
| sky130 ff | setup rise | 30.0 ps | +4 ps: push-out 4.7 %; -6 ps: push-out 2589.0 %, wrong value |
| sky130 ff | setup fall | 62.0 ps | +4 ps: push-out 3.8 %; -6 ps: push-out 2410.7 %, wrong value |
| sky130 ff | hold fall | -38.0 ps | +4 ps: push-out 7.1 %; -6 ps: push-out 21.9 % |
| sky130 ff | hold rise | -20.0 ps | +4 ps: push-out 0.7 %; -6 ps: no capture, wrong value |

sky130 tt: 140.6 CPU-s, 0 problems
sky130 ss: 130.9 CPU-s, 0 problems
sky130 ff: 113.2 CPU-s, 0 problems

(`pytest tests/test_store_liberty.py -k "not sg13g2"`, 2026-12-17: every sky130 library holds.
The output latches: the check's idle point lands with all 16 at 0 (tt) or all at 1 (ss, ff);
the characteriser's leakage bench reads the same vdd leakage to four digits at each, so it
lands alike; neither takes the worse of the two latch states for vdd, an open point.  On
sky130 the cells' two states leak alike on vdd_cell and within 3 % on vdd_p, so no better-state
copy is planted there (it is on a rail whose states differ by more than twice the tolerance);
the test holds each entry within the tolerance of both states instead.)

Cost.  The two decks of every library (ngspice CPU-s per deck, 2026-12-17): sky130 leakage
decks 60-67, timing decks 53-74 (the three libraries 6.3 and 6.4 CPU-min with Python); sg13g2
leakage 21-31, timing 83-128 (6.3 CPU-min); the doubled-constraint copy 41-50 (0.7-0.8 CPU-min):
about 13.4 CPU-min in all, more than make test's budget leaves (the sky130 tt
re-characterisation it replaced cost 9.4).  So `--write` keeps each library's readings in
`tests/cases/liberty_check/<kit>_<corner>.json` with the library's sha256 and each deck's
fingerprint (the rendered deck, its folder's and the repository's paths replaced by names, and
the store netlists it includes), and `make test` compares every entry of every library with them
(`liberty_check.stored`: another library, a deck that renders otherwise, a missing or garbled
file or a reading that is not a number each fail, naming the command), then runs the tt timing
deck of each kit again and holds the stored readings to it (within 0.5 %, every constraint test
on the same side).  Measured 2026-12-18, `pytest tests/test_store_liberty.py -k "not sg13g2"` on
one core: 1.8 CPU-min (the live sky130 tt timing deck 1.1, the doubled-constraint copy 0.6);
`-k sg13g2`: 2.1 (the live sg13g2 tt timing deck 2.0).  Where the rest went: a sky130 leakage
deck spends ~53 of its ~60 CPU-s reading the 16 x 16 periphery's netlist (ngspice expands each
kit device on its own; `perf`: a third of it in string compares); the timing decks spend half
their time on the points forced every 10 ps around the edges read (without them, sky130: 20
against 64 CPU-s, but clock-to-q 1-3 % and transitions 5-7 % off; sg13g2: 69 against 134
CPU-s, every reading within 0.8 %).

## Layout (SKY130) - issue 5 item 4

```
make store-layout KIT=sky130   # cell, 4x8 and 16x16 array and store: Magic drc(full) + KLayout deck + netgen LVS,
                               # extraction (C) and the pattern test on the extracted 4x8 store (about 15 min, 3 jobs)
make store KIT=sky130          # the schematic benches, then the same sign-off without transients (about 2 min)
make faults KIT=sky130         # includes the store's layout fault (read wordline open in one cell, LVS)
```

`KIT=sg13g2` is refused with one line ("not yet laid out for sg13g2").  Code:
`cotile/blocks/sram_layout.py` (cell and array), `cotile/blocks/store_layout.py` (store with its
periphery), `cotile/signoff/store.py` (sign-off, extraction, pattern test on the extraction,
layout fault, datasheet section), `tests/test_store_layout.py`.  Output: `build/sky130/store_layout/`
(GDS, the Tcl/shell scripts each tool ran, logs, reports, `results.json`).

**Drawn from the netlist.**  Every block is drawn from the store netlist the benches simulate
(`sram_array.render_store` with the frozen cell of `spec/store.toml`): device sizes, cell pins,
periphery instances and nets are read from it; no size is typed in layout code (a test draws
the cell from the L = 0.3 um candidate and checks that the extracted lengths follow).  The cell
is built from `devices.mos` (no second drawer); the periphery reuses the oscillator's tier
items (`osc_layout.cell_item`, `_draw_item`) and the kit cells by reference
(`rref_layout._kit_cells`: read from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds` at build
time, never in the repository).

### Cell `sram8t` (4.875 x 4.425 um = 21.6 um^2)

```
   vdd_cell rail (met1) on an N+ tap strip            <- shared with the mirrored row above
   pMOS line (heads down):  q | pu_q | vdd_cell | pu_qb | qb              (n-well, full width)
   P band: qb cross link (met2) from pu_q's head to the qb column
   N band: q cross link (met2) from pd_qb's head to the q column; wwl (met3) over pg_q/pg_qb heads
   nMOS line (heads up):    wbl | pg_q | q | pd_q | vss | pd_qb | qb | pg_qb | wblb
   read port (heads down):  rbl | rd_acc | rmid | rd_drv | vss     (rd_drv's gate under the q column)
   rwl (met3) over the read heads
   vss rail (met1) on a P+ tap strip                  <- shared with the mirrored row below
```

- Devices of one line share diffusion: each is one `devices.mos` call, the next placed so that
  its first source/drain column falls on the previous one's last.  Each inverter's two gates are
  one poly strip (nMOS head to pMOS head); the two head pads of a strip are one met1 shape.
- Bitlines wbl, rbl, wblb run vertically on met2 (lanes clear of every via), wordlines wwl and
  rwl horizontally on met3, q and qb on met2 between their nMOS and pMOS columns.
- Taps in every cell, under the rails (n-well tie to vdd_cell and substrate tie to vss every
  4.4 um: no latch-up spacing question, and the wells are connected for LVS cell by cell).
- Array: odd rows mirrored about their edge, so neighbouring rows share the vss rail and P+ tap
  (even-odd) or the vdd_cell rail, N+ tap and n-well (odd-even); cells abut in x (n-well and
  rails continuous).  Wordlines leave left on met3, bitlines below on met2; one met2 strap per
  supply at the right edge ties the rails.

### Store (array + periphery)

```
   risers (met4,  | sram_array (mirrored rows)       | supply straps, vss drop (met4)
   one per net:   | bitlines -> met4 drops below     |
   wordlines and  +-- tier 0: kit cells / precharge pMOS --+
   nets of more   |   bus: met3 tracks (left-edge)         |  pins on met3 at the right end
   than one tier) +-- tier 1 ... ---------------------------+
```

- The periphery's instances (shift register, write drivers, decoder, precharge pMOS, sense
  inverters, output latches) fill rows as wide as the array, column circuits of one bit
  together, the decoder next, the output latches last; each row has a met3 bus below it
  (osc_layout's scheme: pins on met2 lanes down to tracks, left-edge track sharing).  Nets of
  several tiers and the wordlines get a met4 riser in a channel left of the array; bitlines
  (and the array's vss) drop on met4 at their own x through the tiers.
- Cells on another supply never abut (2 um gap): the output latches on the always-on `vdd`
  would otherwise short to `vdd_p` through the merged rails and n-wells.
- The precharge pMOS (0.84/0.15) is drawn with its own body ring; `store_layout.mos_item` is
  the oscillator's item with the source/drain jogs kept outside the columns (at L = 0.15 the
  columns are 0.21 apart).  `devices.mos` had a bug at L < 0.27 (the gate head, wider than the
  gate, touched the diffusion: poly.4); fixed for those lengths only, unchanged at L >= 0.27
  (test_layout.py green).
- The floor plan is a generic channel router, not a pitch-matched memory periphery: at 16 x 16
  the array is 5 811 um^2 of 39 721 um^2 (15 %); the rest is kit cells, the tier buses and the
  riser channel.  A decoder beside the rows and column circuits under the columns at the
  array's pitch would shrink it several times (next step).

### Measured this run (`make store-layout KIT=sky130`, 2026-12-16)

| block | size (um) | area (um^2) | Magic drc(full) | KLayout sky130A_mr.drc | netgen LVS |
|---|---|---|---|---|---|
| sram8t (cell) | 4.875 x 4.425 | 21.6 | 0 | 0 | match, no property or pin error |
| sram_array_4x8 | 41.60 x 19.00 | 790 | 0 | 0 | match |
| store_4x8 (array + periphery) | 83.36 x 129.83 | 10 822 | 0 | 0 | match (our sram8t and array compared as circuits, kit cells against the kit netlist) |
| sram_array_16x16 | 80.60 x 72.09 | 5 811 | 0 | 0 | match |
| **store_16x16** | 142.46 x 278.83 | **39 721 (0.040 mm^2)** | 0 | 0 | match, 150 instances, 180 nets |

KLayout with feol, beol, offgrid and floating-metal groups (the oscillator's settings).
Extraction of store_4x8 (C only): 858 devices, 2906 capacitors, 1.52 pF in all.  Pattern bench
(`cotile/store.pattern_case`, write, 200 us at v_ret = 0.55 V, read) at tt 27 C, same decks on
the extracted view and on the schematic in the same run:

| view | all-0 / all-1 | checker / inverse | walking one (8 words) |
|---|---|---|---|
| extracted | 0 errors | 0 errors | 0 errors |
| schematic | 0 errors | **1 error** (word 3 of the inverse round: 0x51 for 0x55) | 0 errors |

Controls on the extracted view: the layout fault (read wordline open in cell (3, 5), drawn and
extracted) reads 0xdf for 0xff in word 3: caught.  The retention-collapse control (hold at
0.05 V) lost **no** data, on the extracted view as on the schematic: the 200 us hold in this
bench cannot reveal a retention loss, so the extracted pass proves the write and read paths
through the drawn layout, not retention at v_ret.  *Superseded (third session, see "Why the old
control could not fail"): the hold is now 20 ms, with which the schematic pattern deck's
control loses 16 of 32 bits.  Rerun on the extracted 4 x 8 store (tt 27 C, 20 ms hold, trtol=1,
same extraction): hold at 0.05 V: **16 of 32 bits lost** (every word read 0x00: the 1s are
gone), so the extracted bench can now fail; checkerboard and inverse at v_ret: 0 errors,
loader 0 errors (233 and 443 CPU-s).  The schematic's 0x51 was a loader capture at trtol 7,
not retention (see "The pattern test").*  `make store-layout` took 10 min 23 s (33 CPU-minutes,
3 ngspice jobs, each using ~1.4 cores); the sign-off part alone about 2 min.
`tests/test_store_layout.py` adds 46 s wall, about 36 CPU-seconds to `make test`.

### Planted layout fault

The fault-free 4x8 array drawn into a scratch folder, then that GDS copy patched by
`cotile/signoff/faults.plant_open_rwl` (cell (row 3, bit 5) points to `sram8t_open_rwl`, a copy
of sram8t without the via stack from its read access gate to rwl: the schematic fault's cell,
now in the layout; the drawers have no fault switch): LVS fails (131 nets against 130, the
floating gate), in CI (`tests/test_store_layout.py`) and in `make faults`.  The same patch on a
drawn copy of the whole 4x8 store, extracted, is read back by the pattern bench (all-1 round):
see the table above.

### Not done / not clean

- The pattern test on the extraction runs at tt, 27 C only (the schematic short form adds the
  worst-DRV corner and ff 55 C).  With the 20 ms hold and trtol=1 only the control and the
  checkerboard decks were rerun on the extraction this session (above); the all-0/all-1,
  walking-one and layout-fault decks last ran with the 200 us hold: rerun `make store-layout`.
- Extraction is C only (no wire resistance; the longest wordline is ~100 um of met3).
- LEF of the store: sky130 since the fourth session (see "LEF view"); Liberty for sky130 only
  (see "Liberty view"); sg13g2 not laid out.

## Status after issue 31 (2026-12-17) - read this first

- **A DRV is now a supply at which the cell is shown to hold** (section "Retention supply"): the
  lowest swept supply whose hold SNM exceeds one input step of the butterfly, walking down from
  the top of the sweep; before, the highest failing supply (up to one step optimistic).  Margins
  are taken in integer millivolts.  Row `drv_hold` (new) holds every stated DRV in a 200 ms
  transient with nominal devices.  The Monte Carlo runs at the worst-DRV point with the thinnest
  lobe on a tie (sky130: fnsp -15 C, no longer ss -15 C).
- **Retention supplies raised by their rule** (spec/store.toml, with the reason): sky130 0.55 ->
  0.60 V (Monte Carlo DRV 0.48 V at fnsp -15 C), sg13g2 0.40 -> 0.45 V (0.32 V at snfp -15 C).
- `make store` this session (`python -m cotile.store --kit <kit>`, 2026-12-17, cores shared with
  other jobs): **sky130** every row PASS - drv_margin 0.120 V (corners 0.450 V at fnsp -15 C,
  Monte Carlo 0.480 V seed 2), drv_hold 0 of 60, pattern 0, retention 0 (4 decks), leak_ret 2.37 nA,
  leak_awake 6.69 nA, hold SNM >= 631 mV, fault caught, controls lost data; 1494 ngspice CPU-s,
  1502 s wall (the 15 DRV-hold decks 174 CPU-s of it); then `python -m cotile.signoff.store
  --kit sky130 --no-pattern` (the layout section: every block clean, 116 CPU-s).  **sg13g2**
  every row PASS but the listed `leak_awake` (338.12 nA, unchanged) - drv_margin 0.130 V (corners
  0.250 V at snfp -15 C, Monte Carlo 0.320 V seed 7), drv_hold 0 of 60, pattern 0, retention 0,
  leak_ret 2.34 nA; 3303 ngspice CPU-s, 3630 s wall (DRV-hold decks 15 CPU-s).
- `make test` gains one DRV-hold deck per kit in the ci form (~11 CPU-s sky130, ~1 CPU-s
  sg13g2) and `tests/test_store_drv.py` (planted inputs, < 1 CPU-s).
- Not rerun, and now stale: the Liberty views' header line "Retention (vdd_p off, vdd_cell at
  0.55 / 0.4 V)" (`make store-lib`; the awake numbers the tests hold do not depend on `v_ret`;
  the sky130 libraries re-made on 2026-12-17 state 0.60 V, the sg13g2 ones still 0.4 V:
  "Liberty view"),
  the top-level datasheets that quote the retention supply (`make top`), the extracted pattern
  test (`make store-layout`, row `sky130_store_ext_rows`).
- Open, and older than this issue: sky130's sizing rule chooses L 0.3 against the frozen L 0.5
  (`make store-long` exits 1 at `--size`; "Cell" above).

## Status after the fourth session (2026-12-16) - read this first

- **SG13G2 retention leakage passes**: 2.28 nA against 11 nA at ff/55 C (was 154.7 nA), by a
  thick-oxide latch in the cell (candidate `HV`, chosen by `choose_cell`) and the store's own
  thick-oxide output latch (`store_olatch`); section "SG13G2: the thick-oxide latch".  The
  design change is `[design.sg13g2] cell = "HV"` in spec/store.toml (with its reason); no limit
  moved.  v_ret stays 0.40 V, which the rule now gives itself (Monte Carlo DRV 0.30 V, 30 seeds):
  margin 0.100 V against >= 0.100 V, exactly at the limit - the thick oxide matches worse than
  the lv devices (DRV sigma 28 mV); a wider latch would buy margin at some leakage.
- Retention (mismatch, ci form, snfp -15 C seed 1): 0 of 64 bits lost at 0.40 V, 32 of 64 at the
  control; the retention hold is now 200 ms (20 ms could not reveal a loss in the cold thick-oxide
  cell).  Pattern (ci form, shift pattern, snfp -15 C, v_ret): 0 errors, loader 0, fault caught.
- SKY130 unchanged in design; ci form this session: every row PASS, retention leakage 2.32 nA
  (fnsp 55 C cells + ff periphery), awake 6.69 nA, DRV margin 0.13 V.
- Still a miss on SG13G2: awake-and-idle leakage 338 nA (the lv standard-cell periphery),
  listed in spec/unmet.toml (`sg13g2_store_leak_awake`) with the next step.
- `make test` now runs the store's ci form (both kits) instead of skipping the store: sky130
  293 CPU-s (4.9 min, within 3-5), sg13g2 669 CPU-s (11 min, over: its PSP standard cells need
  `chgtol=1e-16` and take ~1200 time points per shifted word against sky130's ~380).  The
  earlier separate retention test is folded into it.
- LEF: `views/store_sky130.lef` through the oscillator's writer, read by OpenROAD with the tech LEF
  and the Liberty view in `make test` (section "LEF view").
- SG13G2 Liberty: `views/store_sg13g2_<tt|ss|ff>.lib` (section "Liberty view"), 70 ngspice
  CPU-min for the three corners (sky130: ~38); area 0 until SG13G2 is laid out.
- Datasheets: `datasheets/sg13g2/store.md` is this session's **sg13g2 short form** (`python -m
  cotile.store --kit sg13g2`, 3840 ngspice CPU-s, 3187 s wall on the loaded machine): every row
  PASS but the known `leak_awake` miss - pattern 0 errors (all-0/1 tt 27 C, checkerboard and
  inverse snfp -15 C, walking one ff 55 C), loader 0, retention decks (snfp -15 C seeds 1-3, tt
  27 C seed 1, 200 ms) 0 of 64 lost at 0.40 V and 32 of 64 at 0.05 V in each, the pattern
  deck's control lost 16 of 32, fault caught; decks 740 / 1064 / 915 CPU-s (pattern), 384
  (fault), 347 (control).  `datasheets/sky130/store.md` is still the third session's short form
  (20 ms retention hold); the ci form of this session passed every sky130 row with 200 ms.

## Status after the third session (2026-12-16) - read this first

- Retention is now proven by a bench that can fail (section "Why the old control could not
  fail"): sky130 and sg13g2, 0 of 64 bits lost at v_ret per deck (mismatch seeds 1-3 at the
  worst-DRV point, seed 1 at tt 27 C), 32-33 of 64 lost at 0.05 V in every deck.  The
  control is part of the check (`control` row) and of `make test`
  (`test_retention_holds_at_v_ret_and_the_control_loses_data`, both kits, ~1.5 CPU-minutes).
- The checker-inverse 0x51 was a loader capture error at trtol 7 (numerical); the store's
  transients run at trtol=1.
- sky130 short form (`python -m cotile.store --kit sky130`, 1 ngspice job, 1274 s): every row
  PASS, the first time (pattern 0, loader 0, retention 0, fault caught, controls lost data).
- sg13g2 short form (1 job, 2242 s; the five pattern decks 381-1060 CPU-s each): pattern 0
  (3 decks; the transients that stopped with "timestep too small" in the first session ran
  through), loader 0, retention 0, fault caught, controls lost data (pattern deck 16 of 32,
  retention decks 32, 33, 32, 32 of 64); still the two known leakage misses (retention
  154.7 nA, awake 548.0 nA at ff 55 C), unchanged.
- Liberty: sky130 tt/ss/ff (section "Liberty view"); sg13g2 not characterised yet.
- `make test` still skips the full store flow unless COTILE_STORE_BENCHES=1 (sky130 about 21
  CPU-minutes: the five pattern/loader decks at trtol=1 are 150-350 CPU-s each).

## Status at the end of the first session (2026-12-16) - read this first

Schematic level only (no layout: the drawers are another issue's).  Second session: SKY130 layout
signed off, see "Layout (SKY130)" above.  What the last runs
measured (short form, `pytest tests/test_store.py`, see `datasheets/<kit>/store.md`):

- **Passes on sky130**: cell DRV/SNM over corners and -15/27/55 C (worst DRV 0.40 V at
  ss/-15 C, 0.42 V with mismatch; hold SNM >= 633 mV), the retention supply margin
  (0.13 V >= 0.10 V), leakage (retention 2.3 nA <= 11 nA; awake 6.7 nA <= 110 nA, at 55 C,
  worst corners), the planted open read wordline (caught: 0xdf for 0xff at row 3, bit 5).
- **Misses on sg13g2, by design of the kit's lv devices**: retention leakage (~155 nA at
  ff/55 C: 256 cells x 290 pA + 80 nA of output latches) and awake leakage (~550 nA).  Fix:
  the 10T stacked cell of the brief's next release, thick-oxide latches, or only the 8 code
  bits always-on.  Not hidden, not loosened.
- *(Resolved in the third session: "Why the old control could not fail" above; the text
  below is the first session's record.)*  **Not yet trustworthy: the retention part of the pattern test.**  Three settings were
  measured on sky130:
  1. hold 0.2 us, max step 2 ns: every pattern passes, but the control (hold at 0.05 V)
     also gives every bit back: the hold is too short to reveal a retention loss;
  2. hold 200 us, max step 200 ns: the control loses 8 of 32 bits (good), but one loader
     flip-flop captured wrong at ss/-15 C (the issue's warning about loose steps);
  3. hold 200 us, 200 ns with the 1 ns step guide (the code as committed): two wrong
     captures at ff/55 C in the walking-one deck, and the control no longer loses data.
  So whether a cell held below its DRV comes back right depends on the integration steps:
  the decay toward the metastable point is slow and the restored state is decided by what
  is left of the differential.  Next step: hold long enough (or at 0 V) that the decay is
  complete, check the restored state against the cell's intrinsic asymmetry (all cells fall
  the same way), and run the loader/writes in a separate transient at 1 ns from the hold
  (ngspice cannot change the max step inside one transient: save the node voltages at the
  end of the write phase and start the hold transient from them).
- sg13g2 transients need `chgtol=1e-16` (kit module); with `rshunt` + `gear` a cell jumped
  state numerically (see above).
- **CI time**: `pytest tests/test_store.py` (both kits, COTILE_JOBS=2, on the shared 8-core
  machine under load ~20) took **24 min 17 s** (sky130: cell 48 s, Monte Carlo 41 s, leakage
  71 s, five transients 507 s; sg13g2: 4 + 5 + 15 s, five transients 763 s): three times the
  8-minute budget, and 2 of its 20 tests fail (the short-form checks of both kits).  So
  the two bench tests are skipped in `make test` unless `COTILE_STORE_BENCHES=1` (the skip
  reason says why); the 18 fast tests (sizing rules, netlists, the check itself failing on
  each kind of miss, the Verilog model and its planted fault) run in about 1 s.
- sg13g2 with the 200 us hold: two transients stopped ("timestep too small" at a cell node
  as the array supply ramps back, tt/-15 C; and in the walking-one deck at ff/55 C), so its
  pattern and loader rows have no run.  The transients dominate (sky130 parses its model
  subcircuits for ~35 s per deck; sg13g2's PSP with chgtol=1e-16 runs ~60 ms per time point).
- Not done: the long form has not been run (`make store-long`); the top-level bench (word
  into the ladder) waits for the oscillator's integration.  (Liberty: third session, sky130.)
