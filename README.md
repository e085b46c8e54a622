# Cotile

The always-on timing corner of an implantable or IoT chip, compiled from Python: a 32.768 kHz
resistor-referenced relaxation oscillator (PTAT bias with start-up, two-stage OTA comparator,
MIM capacitor, 31 x 80 kOhm fixed string + 8-bit N x 20 kOhm trim ladder,
T = 2 (k R C + t_delay)) and a 16 x 16 8T SRAM trim store, for SKY130 and SG13G2, with the
hand analysis, benches, frozen specifications, Monte Carlo, planted faults, SKY130 layout
sign-off and datasheets.

## Two commands

```
make          # main job, both kits: compile, benches + spec check + datasheet, store, Monte Carlo, SKY130 sign-off
make test     # the test suite (what CI runs: unit tests, every bench in short form, spec checks, faults)
```

CI runs `bash .ci/run`: it installs what is missing (ngspice, iverilog, python3-venv), names any
other missing tool in one line, runs `make test`, and prints `make unmet` at the end, pass or fail.
The current-consumption figure of the brief (of the order of 100 nA) is the row `i_typ`
(<= 100 nA at tt, 37 C, nominal VDD) beside the worst-corner `i_total` (<= 150 nA).
A check that cannot decide fails: a figure that is missing or not a finite number (NaN, +-inf)
meets no limit, and a worst case over corners is decided only where every corner ran (a corner
whose -15 C or 55 C run did not oscillate leaves the current-ratio row undecided, and it fails;
a ladder code whose DC point did not converge fails the monotonicity check).  A planted fault
counts as caught only where its check decided on both builds and the fault-free one passes: a run
that failed or read NaN catches nothing.

Both install their Python packages into `.venv` on first use (`requirements.txt`: numpy,
scipy, jinja2, gdstk, klayout, matplotlib, pytest; all served by PyPI, the last two added for
plots and tests).  Expected on the machine: `ngspice` (45), `magic`, `netgen`, `klayout`,
`iverilog` (the store's and oscillator's Verilog models), and the kits in `$PDK_ROOT`
(`/opt/pdk`: `sky130A`, `ihp-sg13g2`).  A missing tool or an unknown kit stops with a one-line
error naming the fix.  Every target takes `KIT=sky130|sg13g2`:

```
make check KIT=sky130        # oscillator schematic benches (tt, ss, ff) + spec check; non-zero exit on any miss
make check-full KIT=sg13g2   # every corner (tt ss ff snfp fnsp) and the full PVT grid
make hand KIT=sky130         # the hand analysis: sizes and predictions
make datasheet KIT=sky130    # datasheets/sky130/datasheet.md from the last simulation
make mc KIT=sky130           # 30 fixed-seed Monte Carlo samples: offset, ladder monotonicity, calibrability, calibrated error (DRAW=device: the stress form)
make mc-long KIT=sg13g2      # 500 samples (DC parts), calibration transients on the first 50
make faults KIT=sky130       # every planted fault (circuit, store, top, layout): a patch applied to a copy in a scratch build; non-zero unless all are caught
make unmet                   # the one list of what is not met or not built (spec/unmet.toml), as a table
make release                 # refused while spec/unmet.toml holds a row not out of reach (analysis + three attempts)
make store KIT=sky130        # the 8T trim store: short-form benches + its spec check (spec/store.toml)
make store-long KIT=sky130   # cell sizing sweep + the full 16 x 16 pattern test
make store-lib KIT=sky130    # the store's Liberty views (serial-interface timing, pin C, leakage) from ngspice
make store-layout KIT=sky130 # the store's layout: cell, 4x8 and 16x16 Magic + KLayout DRC, LVS; pattern test on the extracted 4x8
make drc lvs pex KIT=sky130  # layout: Magic drc(full) + the kit's KLayout deck, netgen LVS, parasitic extraction
make layout-faults views postlayout KIT=sky130   # layout faults; LEF + Verilog; post-layout benches (long)
make top KIT=sky130          # the top-level bench: calibrated code -> store -> latches -> ladder -> frequency (long)
```

Simulation runs decks side by side on every core (`COTILE_JOBS=N` to limit).

## CI budget

`make test` must fit **80 CPU-minutes**, so that a 2-core runner finishes `.ci/run` in about 45
minutes (the brief asks for 60; past 120 a landing is lost).  **It does not hold on every
run**: the miss is the row `ci_cpu_budget` of spec/unmet.toml (its figure, the run that made it,
five dated attempts; docs/decisions.md 20).  How the suite runs:

- every ngspice run has one thread (`set num_threads=1`, written beside every deck: ngspice's
  default of two threads cost 3-10x the CPU when decks ran side by side, docs/decisions.md 16);
- `make test` is three pytest processes side by side (`tests/run.py`): sky130's tests,
  sg13g2's, and the kit-free ones (a test's group: the kit its id names, else its `build_kit`
  marker, else kit-free; `tests/conftest.py`).  A kit's build folders are written by its own
  process only: the kit-free process fails a test that opens, lists or writes one
  (`tests/test_groups.py`).  All run decks on the CPUs they may use and share one deck slot per
  physical core (`cotile/sim/slots.py`), so together they never run more decks or sign-off
  tools than there are cores; the kit-free tests, mostly Python, fill the time a kit's chain of
  stages waits on its slowest deck (with two processes they ran in the sky130 one, which then
  ended 11 minutes after the sg13g2 one: the 05:14 run below).  The Monte Carlo short forms
  (`own_build`) compile into build/test_mc and run in the kit-free process, beside the kits'
  chains;
- segmented oscillator transients at the trimmed code are planned from the half period the
  calibration measured there (`benches.plan_segments`; a window that misses a crossing is run
  again with the wide plan), not from an R-scaled estimate with 20 % margin;
- at the end it prints a CPU ledger (every test over 1 CPU-s: CPU-minutes, its own and its
  tools', and wall minutes) and holds the total against the figure in bold above: over it,
  `make test` fails unless spec/unmet.toml lists the miss (block `ci`, row `cpu_budget`); a
  missing, garbled or empty ledger fails (`tests/test_budget.py`);
- sky130 decks run with their libraries' FET cards narrowed to the bins their devices use
  (`cotile/kits/sky130_bins.py`: the same bins, the same waves; ngspice had copied all 48 cards
  of a device for every instance: 93 of the 117 CPU-s of the top-level phase-1 deck); each
  run folder holds `deck.cir` as rendered and `run.cir` as run;
- limits in tests are counts (samples, periods, steps), never seconds; no test is skipped: a
  missing tool fails (`python -m cotile.tools` names it first).

**Measured runs** (2026-12-18, UTC; each a clean clone of `main`, `HOME=$(mktemp -d) CI=true
taskset -c C bash .ci/run`, no test skipped; CPU-min from make test's ledger; the whole
`.ci/run` includes the venv, `pip install` and `make unmet`):

| run | commit | cores | what else ran | exit, tests | CPU-min | `make test` | `.ci/run` |
|---|---|---|---|---|---|---|---|
| 05:14-06:00 | c57adac (two processes) | 0, 1 | about a minute of one-core checks | 0, 1057 | 82.4 | 45.4 min | 45.8 min |
| 06:11-07:13 | d5532d9 (the same suite) | 0, 1 | a copy of the suite on cores 2, 3 from 07:00 | 0, 1057 | 113.7 | 61.1 min | **61.8 min** |
| 07:00-07:49 | 2bfdb8a (the same suite) | 2, 3 | the run above until 07:13 | 0, 1057 | 88.9 | 47.8 min | 48.6 min |
| 09:53-10:36 | 8812206 (three processes) | 0, 1 | short checks on cores 4-7 | 2 (test_nokit listed a kit's folder; fixed in b014bac), 1062 | 78.9 | 42.3 min | 42.8 min |
| 11:17-11:57 | f726663 (and the plans from the measured half period) | 0, 1 | about 8 minutes of checks on cores 6, 7 | 0, 1087 | **75.5** | 39.6 min | **40.0 min** |
| 12:01-12:33 | 8bae5cc (and the Monte Carlo short forms beside the kits' chains) | 0, 1 | nothing | 0, 1087 | **61.6** | 31.2 min | **31.7 min** |
| 12:39-13:10 | 5283d67 (8bae5cc and documents) | 0, 1 | nothing | 0, 1087 | **59.5** | 30.2 min | **30.6 min** |
| 13:18-14:00 | d91b393 (a garbled calibration gives no plan; two tests) | 0, 1 | nothing | 0, 1088 | 79.4 | 41.3 min | **41.9 min** |
The second run is the one that missed the brief's 60 minutes: the same decks took 1.52x the CPU
of the first (the 57 decks over 20 CPU-s: 4894 against 3228 CPU-s), the host running slower,
not the suite doing more.  The host's speed moved again in the last two runs: the 30 decks the
last round did not change (stage A, the store's, top-level phase 1, Liberty) took 0.80x the CPU
at 12:01 of what they took at 11:17, 0.78x of the 05:14 run's and 0.58x of the 06:11 run's.

What the third round of this issue changed (docs/decisions.md 20): the kit-free tests run in a
process of their own, and the Monte Carlo short forms build in a folder of their own and run in
it, beside the kits' chains, so that the kits' processes end within a couple of minutes of each
other (12:01 run: sg13g2 29.7 min, sky130 31.1 min of tests; the 05:14 run: 33.9 and 45.3);
and the segmented transients at the trimmed code end a fraction of a half period past the
crossing they need (stage B's PVT and current decks 0.85x the time points on sg13g2, 0.93x on
sky130).  **On 2 cores the suite took 30.6 minutes at 12:39, 31.7 at 12:01, 40.0 at 11:17 and
41.9 at 13:18** (the same work as at 12:39, its ledger 1.33x: the host slower).  Scaled by the
unchanged decks' CPU (an estimate, not a run), the last commit would take about 40 minutes at
the 05:14 host's speed and about 54 at the 06:11 host's: within the brief's 60 at every speed
seen on this machine, with little margin at the slowest.  The row stays listed until the CI
runner's own ledger is within the budget.

Per test, the 12:01 run (CPU-min and wall min; both kits where two figures):

| test | CPU-min | wall min |
|---|---|---|
| oscillator short-form benches + spec check, sg13g2 / sky130 | 15.1 / 13.7 | 9.4 / 18.7 |
| top-level bench short form (tt, 4 x 16 store, fault), sg13g2 / sky130 | 7.8 / 3.1 | 4.5 / 2.0 |
| store ci form, sg13g2 / sky130 | 5.8 / 1.8 | 6.2 / 1.6 |
| Monte Carlo short form (the kit-free process), sg13g2 / sky130 | 0.9 / 6.3 | 2.3 / 13.8 |
| Liberty check, the tt timing deck simulated again, sg13g2 / sky130 | 1.1 / 0.4 | 1.1 / 3.6 |
| the other kit-free tests | 2.6 | 6.0 (much of it waiting for a deck slot) |
| everything else | 3.2 | |

**CPU time is not a steady measure on this kind of machine**, so the row stays listed until
the CI runner's own ledger is within the budget: the same sky130 PVT deck took 25-29 CPU-s alone
on one CPU at about 04:20, 34-64 CPU-s alone on one CPU at 06:05 (64 on CPU 0, 34 on CPU 6, run one
after the other), and 76 CPU-s per copy with eight copies at once; the Monte Carlo's transients
read 40 CPU-s per deck in a 4-core run and 60-76 in the 05:14 run, with fewer time points.  The
same suite before this issue's second round of changes (commit ecc82e3) read 78.2 CPU-min on
4 cores at 03:58 (26.7 min) and, on the machine of the morning's first session, 108.7 CPU-min
on cores 0 and 1 (make test 58.8 min, `.ci/run` about 65 min: the brief's 60 not held).  What
this issue changed is the work each deck does (docs/decisions.md 20): a deck's time points and
its subcircuit expansion, measured in pairs run side by side.

Earlier runs of the suite as it grew (issues 30-37): the CI run of the landing of 2026-12-17,
8 CPUs: 126.3 CPU-min, 36.3 min wall (the gate then failed it); this machine, 2 cores with the
other six busy, 2026-12-18 01:07: 116.4 CPU-min, 63.3 min wall (the same sg13g2 benches test
read 24.9, 28.0 and 31.9 CPU-min in three runs of 2026-12-17/18, and 17.2, 17.3, 28.9 and
25.6 in four of 2026-12-18 from 03:58 to 07:49).  Not in `make test`: the store's short form (`make
store`, the ci form's benches with more seeds, corners and patterns), `make check-full`, `make
mc`, `make top` (three corners, extracted views), `make postlayout` and `make store-lib`.

## Layout of the code

| folder | what |
|---|---|
| `cotile/kits/` | one module per kit: device names, instance syntax, model and Monte Carlo sections, the corners its models have, standard cells, the model facts the hand analysis uses (each verified; `tests/test_kit_facts.py` re-checks them); sky130 also its `Layout` section (every layer and rule) |
| `cotile/analysis/` | hand analysis as pure functions, thesis equations named: PTAT (eqs. 2.10, 2.14, 2.15), OTA delay (2.24-2.26), period and trim (2.4-2.8, 5.2, 5.3), `design.py` sizes every device; `sram.py` the store's sizing rules |
| `cotile/blocks/` | the netlister: jinja2 templates per block (`ladder_unit`, `rref`, `ptat`, `ota`, `osc`, `sram_cell`, `sram_array`, `sram_periphery`, `store`) and the layouts (`rref_layout`, `osc_layout`, `osc_views`) |
| `cotile/layout/` | gdstk drawers (contacts, vias, nfet/pfet, xhigh_po/high_po strips, MIM cap, guard rings), routing, tiler |
| `cotile/signoff/` | Magic DRC/extraction, the kit's KLayout deck, netgen LVS, the layout rule script, layout faults, post-layout benches |
| `benches/` | ngspice control scripts (jinja2): resistor TC sweep, PTAT operating point, R_REF(N) DC, oscillator transient (segments), static-bias `.noise`, Monte Carlo offset and ladder, store cell/leakage/array |
| `cotile/sim/` | ngspice runner (parallel on the CPUs it may use, progress, CPU time per run, `COTILE_RUN_LEDGER`; a run that loses its step at trtol 3 is rerun at 1), waveform measurements, Allan deviation (eq. 1.12) |
| `cotile/characterise.py` | the oscillator bench flow: nominal, two-point calibration per corner, PVT at the trimmed code, current vs T, start-up, enable, jitter; `calibrate_samples` for Monte Carlo |
| `cotile/mc.py`, `cotile/faults.py`, `cotile/fault_patches.py` | Monte Carlo (30 / 500 samples), the oscillator's planted-fault registry, and every planted fault's patch (applied to copies only) |
| `cotile/store.py` | the store's flow, spec check and datasheet |
| `cotile/top.py` | the top-level bench (store -> trim bus -> ladder -> frequency), its checks, planted fault and datasheet |
| `cotile/check.py`, `spec/` | the frozen specifications (`oscillator.toml`, `store.toml`) and the limits of the Monte Carlo, the top-level bench and the layout sign-off (`mc.toml`, `top.toml`, `signoff.toml`; read by `cotile/spec.py`), the checks (brief's figure beside ours); `unmet.toml` and `cotile/unmet.py`: the one list of unmet figures and unbuilt parts (a miss not listed fails its test, and so does a listed row that passes); `tests/test_gates.py` feeds every row's limit, just inside and just past, through the check that holds it |
| `spec/conditions.toml`, `cotile/conditions.py` | what every bench runs, each with its reason: corners, temperatures, supplies (the brief's 1.8 V / 1.2 V +-10 %), seeds, sample counts, codes, the device corners of each view; the only place they are written (`tests/test_conditions.py` renders every bench's decks without ngspice and holds them against it) |
| `cotile/views/`, `views/` | datasheets (markdown + PNG), the store's Verilog model |
| `datasheets/<kit>/` | generated datasheets (oscillator, store, Monte Carlo), committed |
| `docs/` | `decisions.md` (engineering decisions), `layout.md`, `store.md`, `top.md` |

Generated netlists, decks, waveforms and logs go to `build/` (git-ignored).

## What the oscillator is

- **Bias**: Vittoz self-biased PTAT source, N = 8, R_PTAT made of the same 80 kOhm units as the
  reference (its value corrected once by simulation against the ACM hand value), a start-up
  pMOS that a unit copy turns off, power-down switches.
- **Reference**: I_REF = 2 units into R_REF = 31 x 80 kOhm + N x 20 kOhm.  Each ladder bit is a
  2:1 selector (a series switch and a bypass switch of equal size), so every code sees the same
  switch resistance and R(N) is a straight line for the two-point trim.  On SG13G2 each switch
  is one minimum-area lv nMOS (0.15/0.15 um): the on switches' gate leakage, injected into the
  ladder nodes, bent R(N) by up to 18 LSB at ff with larger or stacked switches.
- **Ramp**: I_CAP = 1 unit into a MIM capacitor, discharged by an nMOS switch.  On SG13G2 the
  switch, the custom logic and the power-down nMOS are 0.15 um long (the lv nMOS off-current
  rises with L up to ~1 um) and the start-up capacitor is a MIM plate (thin-oxide gate current):
  docs/decisions.md 11.
- **Comparator**: two-stage OTA (pMOS input), then current-starved inverters whose limits grow
  2, 12, 72, 432 units (each stage crowbars at most its own limit), the last a Schmitt trigger.
- **Logic**: kit standard cells by reference: NAND for the discharge, a toggle flip-flop for the
  50 % output, a ready flip-flop (the toggle starts at the second crossing), and a clock-gating
  latch plus AND for the glitch-free enable; a buffer drives the 50 fF load.
- **Jitter**: the comparator front end's input-referred noise at its switching point (`.noise`
  on the static bias case, white-equivalent over 1 kHz-1 MHz) drives a white-noise source in
  series with the comparator input in one transient (tt, 37 C, trimmed code, ~7 periods).  The
  brief names trnoise sources, but ngspice 45 seeds trnoise from its process id: no
  `.option seed`, `set rndseed` or `setseed` reaches it, so its jitter changed on every run
  (docs/decisions.md 19).  The bench draws the same waveform itself (one Gaussian sample every
  100 ns, linear in between) with numpy at spec/conditions.toml [oscillator] noise_seed and hands
  it to ngspice as a PWL source: the same inputs give the same figure.  An rms from ~7 periods is
  one draw (+-29 %, one sigma): the datasheet gives its 95 % chi-square interval, and the jitter
  row judges the interval's upper end against 1 % of T.

## Monte Carlo and planted faults

Monte Carlo is process + mismatch from each kit's own statistics (named in the kit module),
`.option seed=N` from 1: the same seed gives the same numbers in another ngspice run (so does
the store cell's `setseed N` + `mc_source`; both draw when the netlist is read, unlike trnoise:
`tests/test_mc_seeds.py`, docs/decisions.md 19).  On sky130 the process is drawn
once per sample (per die, from the kit's process statistics) and the mismatch per device
(docs/decisions.md 18); `make mc KIT=sky130 DRAW=device` runs the stress form, the kit's section
mc as ngspice evaluates it (process drawn anew per device), on its own page `mc_device.md`.  Per
sample: the comparator input offset (20/37/42 C) and the OTA's DC gain at its switching point,
R_total(N) at all 256 codes on the signed-off view (every 80 kOhm unit its own draw) and the
two-point calibration (calibrability margins of eq. 5.3, error at 20 and 42 C x VDD min/max,
each sample's margin printed).  Limits and reasons: `spec/mc.toml` (the calibrated error and calibrability hold rows f_pvt and calibrable of `spec/oscillator.toml`), `cotile/mc.py`, docs/decisions.md.
The comparator's input pair and load are sized for offset by Pelgrom (docs/decisions.md 10:
static limit 10 % of V_REF at 4 sigma, A_VT per kit re-measured by `tests/test_kit_facts.py`);
the mismatch-free circuit must keep 3 sigma inside that limit (systematic offset <= 3.8 mV).
The mismatch that the two-point trim cannot remove (the mirror ratio k = I_REF/I_CAP, the
comparator offset, both coming back as (T_trim - T)/T, and the trim's rounding) is budgeted by
`analysis/mirror.py`: 3 sigma at 20 C within the +-1 % window less the supply's 0.25 %; it sizes
the pMOS unit (every pbias copy) at 0.84 x 20 um on sky130 (0.50 x 10 um on sg13g2), and `make mc`
prints its prediction beside the measured spread.  sky130, 30 samples: calibrated error
-0.71..+0.76 % per die, -0.60..+0.43 % per device, 30 of 30 both ways (docs/decisions.md 18;
before: 0.42 x 10 um, section 13).  sky130's m-fold devices are written `m=k mult=k`: the kit
scales its mismatch by mult, not m.
Results: `build/<kit>/mc/<draw>/results.json`, `datasheets/<kit>/mc.md` and `mc.png`.

Planted faults are deliberate test bugs, never switches in the product: the netlister, the
layout drawers and the views render the fault-free design only.  Each fault is a patch
(`cotile/fault_patches.py`: a small edit function whose docstring, and the banner it writes as
the first lines of the copy, say it is a deliberate test bug) that the fault's runner applies to
a copy of what the product generated, in a scratch folder `build/<kit>/faults/<fault>/`: the
oscillator's netlists (`ota_input_double_w`, `msb_unit_half`, `ota_output_stuck`,
`ota_output_leak`; registry and checks in `cotile/faults.py`), the store's netlist and its
Verilog view (`open_rwl`, `cotile/store.py`, `tests/test_store.py`), the subsystem netlist `top`
(`code_swap_msb`, `cotile/top.py`), and the drawn GDS (`short_segment`, `no_guard_ring`,
`poly_spacing`, the store's `open_rwl`: `cotile/signoff/faults.py`; the layout of
`msb_unit_half` is drawn from the patched netlist copy).  A patch names the text it edits and
how often it must find it; when the generated text has moved on and the patch no longer applies,
it raises and the run fails (`tests/test_fault_patches.py`, which also greps the product for the
old switches).  A check catches a fault only if it passes the fault-free circuit (a broken OTA,
stuck at a rail or leaking to low gain, is caught by the gain check).  CI runs a short form
(`tests/test_mc.py`: offset and gain on 30 samples, the ladder on 5, three samples trimmed and
read at 20 and 42 C; the faults' DC checks); misses are rows of `spec/unmet.toml`.

## The trim store

`make store` runs the 8T store's short-form benches and its spec check (`spec/store.toml`,
datasheet `datasheets/<kit>/store.md`); `make store-long` adds the cell sizing sweep and the
full 16 x 16 pattern test.  Decisions: docs/store.md; misses: rows of `spec/unmet.toml`.  Retention is proven by its own bench (the array with the
kit's Monte Carlo mismatch, 200 ms at the retention supply, and a control at 0.05 V that must
lose data).  `make test` runs the store's ci form (`test_store_ci_form_...`, both kits: every
bench once where it can fail, one retention deck, one pattern deck on the trimmed 4 x 8 store at
the retention supply, the planted fault; 4.0 and 8.7 ngspice CPU-min on sky130 and sg13g2,
measured 2026-12-17 one core each beside other work, docs/store.md "Benches and their cost"); the short form of `make store` (9.1 and 20.6 CPU-min) is not in `make test`: its
benches are the ci form's with more seeds, corners and patterns (docs/decisions.md 16).
`make store-lef KIT=sky130` writes `views/store_sky130.lef` (OpenROAD reads it in `make test`).
`make store-lib KIT=sky130` (or `KIT=sg13g2`) writes the Liberty views
`views/store_<kit>_<tt|ss|ff>.lib` from our own characterisation (`cotile/views/liberty.py`;
docs/store.md, "Liberty view"): sdin setup and hold per data edge, sclk to sdout delay and
transition per edge into 10 fF, sclk and sdin capacitance, and the awake-and-idle leakage of the
16 x 16 store per rail (vdd, vdd_p, vdd_cell; each cell in its worse state for that rail), scalar
tables at 60 ps input edges.  Each library holds one operating condition, its point of
`spec/conditions.toml` `[liberty]`: tt typical, 27 C, nominal supply; ss slow, -15 C, VDD min
(nominal - 10 %); ff fast, 55 C, VDD max (nominal + 10 %); its header also states the store's
retention supply (`v_ret`, spec/store.toml), which no library characterises.  A figure that is
not a finite number stops the writer with one line.  `make test` reads every library with
OpenSTA and holds every entry of every library against an independent simulation
(`cotile/views/liberty_check.py`: two decks of its own per library, its own stimulus, .meas and
Liberty reader) within 3 % (delay), 5 % (transition), 10 % (capacitance, leakage), each setup and
hold tried 4 ps above its value (must pass) and 6 ps below (must fail); copies with an edge
swapped, an entry doubled, a group removed or a rail's better cell state fail it
(`tests/test_store_liberty.py`).  The six libraries' decks cost about 13 CPU-min, so their
readings are kept in `tests/cases/liberty_check/` (`python -m cotile.views.liberty_check --kit
<kit> --write`) with the library's sha256 and each deck's fingerprint, and `make test` uses them
only while the committed library and the decks the product renders today are those; it runs the
tt timing deck of each kit again and holds the stored readings to it (0.5 %).  The sky130
libraries were made by `python -m cotile.views.liberty --kit sky130` (what `make store-lib`
runs) on 2026-12-17, its serial-interface decks read again by `--reuse` after a reading fix (96
CPU-min in all); the check's readings of them by `python -m cotile.views.liberty_check --kit
sky130 --write` (2026-12-17: all three hold).  The sg13g2 libraries by `python -m
cotile.views.liberty --kit sg13g2` (2026-12-18, 225 CPU-min of ngspice, 78 min wall on four
cores) and their check's readings by `--write` (2026-12-18): tt and ss hold; at ff the vdd
rail's leakage (the 16 output latches) reads 0.573 nW in the library and 0.287 nW in the check,
which lands with the latches at 0: neither bench takes the worse latch state (spec/unmet.toml
`sg13g2_store_liberty_ff_vdd_leak`, held by `make test` as the listed miss).  docs/store.md,
"Liberty view", gives every number and the check's readings beside them.

## The top-level bench

`make top KIT=...` (docs/top.md, `datasheets/<kit>/top.md`): per corner (tt, ss, ff) the
oscillator's two-point calibration, then the subsystem netlist `top` (16 x 16 store, dout[7:0]
on the oscillator's code pins): the calibrated word shifted into the loader, written, read into
the output latches and held with the periphery off (loader, dout, complement and the ladder's
switch gates checked), then the oscillator on the held levels against f_trim; on sky130 also
with the extracted oscillator and the extracted store.  Two runs per corner (the store's and
the oscillator's simulator settings cannot share one run: measured, docs/top.md).  Planted
fault: two trim-bus wires crossed (caught by the bit check and the frequency).  The short form
(`tests/test_top.py`: tt, schematic, 4 x 16 store, with the fault) runs in every `make test`
(sky130 6.0, sg13g2 9.6 CPU-min before issue 34; after it about 3.8 / 6.1, estimated from decks
run side by side, 2026-12-17: docs/top.md); `make top` runs tt, ss, ff and the extracted views.

## Layout (SKY130)

`make drc lvs pex KIT=sky130` draws `rref` and the whole `osc` from the signed-off netlist and
checks them with Magic drc(full), the kit's KLayout deck and netgen (match, no property error,
no pin error, and the top cell's ports in the schematic's order: netgen matches top-level pins
by name and would pass a swapped pair there).  `make test` shows the verdict failing at the kit
setup's tolerance (W and L held to 1 %): on a copy of the osc LVS reference, one device's W or
L read from the generated netlist times 1.015 fails (the OTA's input device, a ladder switch,
the unit's xhigh_po strip), times 1.005 passes, and a port pair swapped in `.subckt rref`,
`.subckt ota` or `.subckt osc` fails (case c-lvs-damage, `tests/test_layout.py`; W 1.5 % smaller
fails and 0.5 % smaller passes too); the same on the 8T cell and the array
(`tests/test_store_layout.py`): 15 CPU-s in all, one netgen run per damage on the extraction CI
already makes (measured 2026-12-17, test ledger, one core).
A step that did not read the layout gives no verdict but an error: gdstk must read the
file and find the top cell with geometry before either deck runs, Magic's log must hold no read
error and its bounding box of the cell must be gdstk's, and the KLayout report must name the cell
(tests/test_undecided.py: a missing cell and a cut file fail both decks).  So does a tool that
exits non-zero, a KLayout report that holds no rule, a DRC style Magic did not take and a netgen
report without its final result; an own cell that netgen compares as a black box fails LVS (row
lvs_black_boxes of spec/signoff.toml).  `make layout-faults`, `make views` (LEF and Verilog), `make postlayout` (long: the
two-point calibration and the trimmed code on the extracted view at tt/ss/ff, then the
schematic view at the same codes; report datasheets/sky130/postlayout.md).  The comparator and
its starved inverters are one compact cell (cotile/blocks/cmp_layout.py).  On today's layout
(osc 297.8 x 191.7 um = 0.0571 mm^2; `make postlayout KIT=sky130`, 2026-12-17) the extracted view
meets f_trim and i_total at tt, ss and ff, ff at the edge of both (-0.297 % against 0.3 %, 149.9 nA
against 150 nA: margins below the spread between two benches); the brief's 100 nA at tt is missed
(142.0 nA, spec/unmet.toml).  The spec check's area row holds the drawn block (its bounding box;
`make sim` draws it), the hand estimate only on a kit with no layout.  See docs/layout.md and
datasheets/sky130/postlayout.md.  SG13G2 is not laid out yet.
