# The top-level bench: store -> trim bus -> ladder -> frequency

The brief's first acceptance item ("the top-level bench shifts a word into the 8T store and
reads it back; it checks that the ladder receives the word, then measures the calibrated
frequency at typical and at the two extreme corners on extracted views; both kits run the
same Python") and issue 5 item 5.

```
make top KIT=sky130      # tt, ss, ff on the schematic and the extracted views (long, see cost below)
make top KIT=sg13g2      # tt, ss, ff on the schematic view (SG13G2 is not laid out)
python -m cotile.top --kit sky130 --corners tt --views schematic   # one corner, one view
python -m cotile.top --kit sky130 --faults                          # the planted fault (make faults)
python -m cotile.top --kit sky130 --report                          # rewrite the datasheet from the last run
```

Code: `cotile/blocks/top.py` + `templates/top.sp.j2` (the subsystem netlist), `cotile/top.py`
(the flow, checks, datasheet), `benches/top_store.cir.j2` (phase 1), `benches/osc_tran.cir.j2`
(phase 2, the oscillator's own bench; `benches.osc_case(code_levels=...)`),
`tests/test_top.py`, `datasheets/<kit>/top.md`; what is not met or not run is in `spec/unmet.toml`
(block `top`: rows `sky130_top_extracted`, `sg13g2_top_extracted`).

## The subsystem netlist `top`

```
.subckt top vdd vdd_p vdd_cell vss sclk sdin sdout rst_n we re pre_n le a0..a3 en out code0..7 chk0..7
Xstore vdd vdd_p vdd_cell vss sclk sdin sdout rst_n we re pre_n le a0..a3 code0..7 chk0..7 store_16x16
Xosc   vdd vss en code0..7 out osc
```

The store's output latches sit on the always-on `vdd` with the oscillator, so dout[7:0] drives
the ladder's code pins directly (no buffer, no level shifter); dout[15:8] (~code) leaves on
`chk0..7` for the system's validity check.  No source, no ideal element: supplies and stimulus
are the bench's.  The subcircuits come from whichever netlists the bench includes, so one
`top` serves both views: schematic (`store_16x16.sp` + the oscillator's bench view
`osc_bench.sp`, which every oscillator transient uses) and extracted (the store's Magic
extraction with parasitic C, `build/sky130/store_layout/store_16x16/pex/`, and the
oscillator's, `build/sky130/signoff/pex/osc/osc_pex.spice`; made by the flow when missing).

## Flow

1. **Calibration**: the oscillator's two-point bench (`characterise._cal_case`: codes 64 and
   192 in one run, 37 C, nominal VDD) on the same view and corner, on the plan of the form's
   `cal_form` (spec/conditions.toml [top.forms]: the CI form runs the oscillator benches' CI
   calibration, one half period per code; `make top` the short form's, two); N interpolated,
   rounded, clamped to 0..255.  The extracted oscillator gets its own calibration, as silicon
   would.  Where the oscillator benches have already run that very calibration
   (`top.benches_calibration`: the schematic view; `build/<kit>/results.json` made from the
   netlist compiled now, by its signoff fingerprint; the benches' deck of that corner byte for
   byte the one this flow would run; deck, wave and results.json written in that order; the code
   read again from the wave equal to results.json's), the flow reads that run's wave instead of
   running it again; else it runs its own.  In CI, `tests/test_benches.py` runs before
   `tests/test_top.py` in the same pytest process, so the top test reads the benches' run.
2. **Phase 1** (`top` itself, both blocks connected): the array powers up (vdd_cell 0 -> VDD
   in 20 ns); the word `code | (~code << 8)` is shifted into the serial loader (5 ns clock, bit
   15 first), written to word 0 and read back into the output latches; then the inputs go low,
   the periphery off (vdd_p -> 0) and the array to its retention supply, and the latches hold
   the word for 0.5 us.  The oscillator is connected (its code inverters and ladder switch
   gates load the trim bus) and disabled (en held low for the whole run: it does not switch).
   The store's step guide (a breakpoint every 1 ns, `store_stim.T_GUIDE`) runs while the
   loader, the write and the read run; the two supply ramps (power-up, periphery off), where
   no logic is clocked, and the hold are free of it (measured below, Cost).
3. **Phase 2**: the oscillator of the same view, its code pins held at the voltages phase 1
   left on them, read at the oscillator's pins (so a miswired bus hands over the wrong code),
   enabled at 1 us, run for the kit's start-up half periods (`tran_settle_start`) plus the
   form's `osc_halves` (CI: 2, one whole output period, as the benches' CI form measures at
   the trim point; `make top`: 4), the period from this view's own calibration; the frequency
   from the comparator crossings after the start-up ones, as the calibration measures it.

Checks (each fails on a wrong circuit): loader stages = word after the shift; dout[15:0] = word
after the read and at the end of the hold, dout[15:8] = ~dout[7:0]; the ladder's bypass-switch
gates `code<b>_n` (outputs of the code inverters inside `rref`) = ~code after the read and at
the end; hand-over levels within 5 % of VDD of a rail and drifting under 10 mV over the hold;
|f / 32.768 kHz - 1| <= 0.3 % (row `f_trim`, spec/oscillator.toml).  The oscillator's supply
current in phase 2 is reported, not limited; the store's retention leakage is the store bench's
figure (phase 1 ends 0.5 us after the supply ramp, while the array's nodes still settle: it
gives no leakage figure).

## Why two runs, and why the hand-over is sound

The honest form is one transient with both blocks connected.  It was tried first and
measured (sky130, 16 x 16 store, tt, the store phase only, 0.33 us; CPU seconds of one ngspice
on a loaded machine):

| integration settings | store phase |
|---|---|
| the oscillator's: gear, chgtol=1e-18, trtol=1 | 38 ns in 477 CPU-s, steps of ps at every clock edge (not finished) |
| gear, chgtol=1e-16, trtol=1 | 48 ns in 453 CPU-s (not finished) |
| the store's: trap, default chgtol, trtol=1 | 0.33 us in 503-510 CPU-s (done) |

So the store can only be loaded at the store's settings, and the oscillator under those is
what docs/decisions.md 4 found to mis-capture its flip-flops (default chgtol).  ngspice fixes
the integration options when an analysis starts: a `stop when time > t` / `option` /
`resume` sequence keeps the first options (tested on a small RC-diode deck: the step count
after resume follows the first trtol).  And one run would carry the 16 x 16 store's ~3400
devices through every one of the oscillator's ~7000 time points.

What the split gives up, and why it does not matter here: the trim bus is a set of DC
levels once the latches hold (checked: drift under 10 mV over the hold, with the periphery
off), the ladder's switch gates draw no DC current, and phase 1 already loads the bus with
the real oscillator (its inverters and switch gates are in `top`).  The oscillator's coupling
back onto the bus while it runs (gate-drain charge of the ladder switches, whose nodes move
by tens of mV at most) is the part not simulated.

The stored array does not start on the metastable point: the store decks start vdd_cell at
VDD, where the operating point leaves every identical, unwritten cell with both nodes at
0.73 V (0.77 mA of crowbar current at the retention supply in the first attempt); the top
bench ramps vdd_cell from 0, and the read port's load on q makes every cell wake with q = 0
(docs/store.md, Retention).  `.ic` / `.nodeset` on the 512 cell nodes made the run 10x slower.

## Planted fault

`code_swap_msb`: dout6 -> code7 and dout7 -> code6 in a copy of `top` patched by
`cotile/fault_patches.py` (CODE_SWAP_MSB, a deliberate test bug; the netlister renders the
fault-free `top` only) in `build/<kit>/faults/top/`: a crossed pair of trim-bus wires, which
the store's own pattern test cannot see (the store reads right).  Phase 1 reads which trim-bus
net sits on each oscillator code pin from the `Xosc` line of the netlist it ran.  Caught only if
the ladder check flags it (the ladder gets another code) **and** the frequency misses f_trim,
while the fault-free run passes both.  Every calibrated code of either kit has bit 6 = 1 and
bit 7 = 0 (N in 64..127), so the fault always changes the code by +64.

The fault's phase 1 runs the patched `top` through the same power-up, shift, write and read as
the fault-free run and ends 10 ns after the read (`T_PLANTED_HOLD`, the periphery still on): its
bit check reads the loader after the shift and dout and the ladder gates after the read and at
that end, and its phase 2 starts from the levels there.  The periphery-off hold and the
hand-over checks (levels at the rails, drift) are the fault-free run's; the fault's verdict
never read them.

## Measured (this session, 2026-12-16, a machine shared by six: CPU seconds of each ngspice)

| kit | view | corner | code (N) | word | loader / dout / ladder | f (kHz) | error | f_trim | result |
|---|---|---|---|---|---|---|---|---|---|
| sky130 | schematic | tt | 88 (88.2) | 0xa758 | 0 / 0 / 0 bit errors, hand-over levels at the rails, 0 mV drift | 32.799 | +0.094 % | +-0.3 % | PASS |
| sg13g2 | schematic | tt | 123 (123.1) | 0x847b | 0 / 0 / 0 bit errors, hand-over levels at the rails, 0 mV drift | 32.775 | +0.022 % | +-0.3 % | PASS |
| sky130 | extracted | tt | 0 (-52.6: T(64) 44.13 us, T(192) 59.08 us) | 0xff00 | phase 1 not run to the end (stopped for time) | - | - | +-0.3 % | FAIL (the code is out of the ladder's range; spec/unmet.toml sky130_top_extracted) |

Not run yet (this session's machine time went to the above): ss and ff on both kits, ss/ff
and phases 1-2 of the extracted view, the planted fault on sg13g2 (its phase-1 deck was
stopped by hand).  `make top KIT=sky130` and `make top KIT=sg13g2` run them.  The extracted
calibration alone already showed the miss: the extracted oscillator's period at code 64
(44.1 us) is longer than the 30.5 us target, so the ladder cannot reach 32.768 kHz and f_trim
fails on the extracted view whatever the store hands over.  That extracted row is the first floor
plan's (2026-12-16), not today's layout: on today's (297.8 x 191.7 um) `make postlayout KIT=sky130`
(2026-12-17) lands the extracted codes at 34 / 41 / 27 (tt / ss / ff, T(64) 33.1-35.1 us); the
top-level bench has not been rerun on it (spec/unmet.toml sky130_top_extracted).

Planted fault `code_swap_msb`, sky130 tt schematic: the store reads 0xa758 right, the ladder
gets 0x98 (152) for 0x58 (88); f = 26.562 kHz (-18.94 %): caught by the bit check and by
the frequency, the fault-free run passes.

Cost, sky130 tt schematic with the fault (two subsystems): calibration 59 CPU-s, phase 1
431-432 CPU-s per run (16 x 16 store, 0.8 us simulated), phase 2 121-122 CPU-s per run;
1165 CPU-s in all.  SG13G2 phase 1 is several times slower (PSP, chgtol=1e-16: 91 ns of the
0.8 us in 10 CPU-minutes).  So the full `make top` is long (sky130 schematic three corners
with the fault: about 40 CPU-minutes; the extracted views more) and is not in `make test`.
(These figures were taken with ngspice on its default two threads beside other decks, which
inflated CPU time 3-10x: docs/decisions.md 16.)

`tests/test_top.py`'s short form (tt, schematic, 4 x 16 store, with the fault) runs in every
`make test`; its cost and what was done about it: next section.  The netlist tests (no ngspice)
take under 1 s.

## Cost of the CI form (issue 34)

Before issue 34 (measured 2026-12-17 with one thread per deck, ngspice CPU-s on a quiet
machine): sky130 calibration 24, phase 1 135 and 124 (fault), phase 2 24 and 21, 6.0 CPU-min
for the test; sg13g2 43, 233 and 235, 31 and 30, 9.6 CPU-min.

Where phase 1 goes (2026-12-17, copies of the CI decks with `rusage all`, ngspice 45, one
thread):

- sky130 (4 x 16 store + oscillator, 9852 equations): ngspice's subcircuit and parameter
  expansion, before the first step, took 83-104 CPU-s of each ~220 CPU-s deck (loaded machine).
  With the sky130 models it grows with the square of the device count (200 / 800
  `nfet_01v8` instances alone: 1.3 / 15.8 s).  The analysis: 1529 time points, 6753
  iterations; by phase: power-up 145 points, shift 781, write 108, read 168, periphery-off
  ramp 313, the 0.5 us hold 14 (the hold costs next to nothing: a shorter T_HOLD would save
  nothing and shorten the drift check).
- The oscillator is disabled (en held low for the whole run) and does not switch; with `Xosc`
  taken out of a copy the analysis took 0.84x.  It is part of `top` and stays.
- The step guide: every corner (1 ns) is a breakpoint after which ngspice cuts the next step
  to a tenth.  Off the two supply ramps (no logic is clocked there): 1169 points, 5803
  iterations (0.86x), the same bits, the same levels to 1 uV.  With no guide at all (not
  adopted: the loader's flip-flops need it, docs/store.md): 858 points, 5114 iterations.
- sg13g2 (8389 equations, 6 s of expansion): 3866 points, 15804 iterations, 1119 rejected
  steps; 2682 points (69 %) fall in the 80 ns shift, about 70 steps of 2-7 ps around each
  clock edge (the store's chgtol 1e-16 and trtol 1: not changed); with the ramps unguided
  3508 points.
- The KLU linear solver (`option klu`, no tolerance or integration setting): the same bits and
  levels, time points within 1 %; analysis 0.71x (sky130, 102 -> 72 s) and 0.76x (sg13g2,
  381 -> 289 s).
- The fault's run ending 10 ns after the read: sky130 1157 points (1169 with the hold), sg13g2
  3404 (3508): once the ramps are unguided the hold costs little.
- Phase 2 with `osc_halves = 2`: sky130 6852 points (8386 with 4); the calibration with one
  half period per code: 8600 (10254).

Changed (all in the CI form's decks; `make top` keeps its calibration and phase 2 plans):
the guide off the supply ramps, KLU in phase 1, the fault's phase 1 ending after the read,
the calibration on the oscillator benches' CI plan and read again from their run where it is
the same deck on the same netlist (in CI: calibration 0 CPU-s), phase 2 measuring one whole
output period.  Each pair below ran side by side on one core (the CPU time of one deck
varied by up to 40 % from run to run on this shared machine, so only decks run together
compare); CPU-s of ngspice, 2026-12-17:

| kit | deck | before | after | after / before |
|---|---|---|---|---|
| sky130 | calibration (own run) | 70.4 | 56.7 | 0.81 |
| sky130 | phase 1 | 239.2 | 176.2 | 0.74 |
| sky130 | phase 1, fault | 234.6 | 173.6 | 0.74 |
| sky130 | phase 2 | 56.1 | 46.9 | 0.84 |
| sg13g2 | calibration (own run) | 99.0 | 78.0 | 0.79 |
| sg13g2 | phase 1 | 495.6 | 343.0 | 0.69 |
| sg13g2 | phase 1, fault | 493.0 | 334.1 | 0.68 |
| sg13g2 | phase 2 | 67.7 | 50.3 | 0.74 |

Time points / iterations of the same pairs: sky130 phase 1 1529 / 6753 -> 1169 / 5815, fault
1527 / 6727 -> 1157 / 5600; sg13g2 phase 1 3866 / 15804 -> 3508 / 15179, fault 3856 / 15782 ->
3404 / 14659; phase 2 sky130 8386 -> 6852, sg13g2 7919 -> 5987 points; calibration sky130
10254 -> 8600, sg13g2 10869 -> 8924.  The calibration read again from the benches' run (no
ngspice) gave the same code and N as the flow's own run on both kits (sky130 88, N 88.432;
sg13g2 124, N 124.249; its own run's deck and wave placed as the benches' with a results.json
of the same fingerprint, 2026-12-17: a demonstration, not the CI run).

The whole test (`taskset -c 4,5`, `COTILE_JOBS=2`, `pytest -s tests/test_top.py -k short_form`,
both kits, the machine loaded by other sessions, no benches run before it, so the flow ran its
own calibration): before 542 + 1083 CPU-s (22:56), after 529 + 887 CPU-s (23:41); the two were
not side by side, so the load moved under them (the sky130 phase 2, 0.84x in the pair above,
read 92 -> 98).  Scaled by the pairs, the quiet-machine
figures of the test become about: sky130 calibration 0 (read again; 19 where the flow runs its
own), phase 1 100 + 92, phase 2 20 + 18: 3.8 CPU-min; sg13g2 0 (34), phase 1 161 + 159, phase 2
23 + 22: 6.1 CPU-min; 9.9 CPU-min for both, 10.8 where the flow runs its own calibrations (an
estimate: each phase's quiet figure times its pair's ratio, the fault's phase 2 at the
fault-free one's; not a quiet run).  The target of issue 34's brief for this test, 8 CPU-min
for both kits, is not reached.  Same verdicts and figures: sky130 code 88
(N 88.4), all bits right, levels at the rails, f 32.827 -> 32.826 kHz (+0.179 -> +0.178 %),
I 112.3 -> 111.9 nA, fault 0x98 on the ladder, 26.559 -> 26.558 kHz, caught by both; sg13g2
code 124 (N 124.2), f 32.794 kHz (+0.081 -> +0.080 %), I 111.6 -> 111.3 nA, fault 0xbc,
26.408 kHz, caught by both.

Left after that: sky130's expansion (~90 s of each phase-1 deck, two decks) was the largest
item of the sky130 test, and sg13g2's is the shift at the store's tolerances.  The expansion
grew with the square of the instance count because the sky130 model files keep their binned
cards inside each device's subcircuit and ngspice copied every card for every instance.
`set ngbehavior=hs` took it from 91 to 7 s (ngspice narrows the cards itself in that mode) but
with 1524 time points against 1529: that mode changes other semantics too.  Since 2026-12-18
ngspice runs each sky130 deck with its libraries' FET cards narrowed to the bins the deck's
devices use (cotile/kits/sky130_bins.py; deck.cir stays the rendered deck, run.cir is what
ran): on a copy of the CI phase-1 deck, expansion 74.8 -> 9.5 CPU-s and 117.5 -> 56.9 CPU-s in
all, the wave byte for byte the same (ngspice 45, two copies side by side on cores 6 and 7).
In the suite, both phase-1 decks: 258 CPU-s (make test on four cores, before) and 147 CPU-s
(the test with six cores busy, after); the loads differed, so the pair is a guide, not a
measurement of the change.
