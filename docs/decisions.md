# Engineering decisions

## 1. Resistor TC in SKY130 (tc_mode)

`res_xhigh_po`'s body is written in the kit as a resistor whose value is an expression of
the terminal voltages (its voltage coefficient).  ngspice turns such a resistor into a
behavioural element and drops the model card's `tc1 = -1.47e-3 - 5e-7 rs = -2.47e-3`,
`tc2 = 2.7e-6` (tnom 25).  Simulated as shipped, xhigh_po has a TC of 0 ppm/C (measured:
368583 ohm at -15 C and 368578 ohm at 55 C for L = 50 um).  All high-resistivity polysilicon
has a strongly negative TC; the card carries the foundry's figure, and its loss is a
simulator artefact.

Decision: the benches simulate SKY130 with `tc_mode=card` by default.  The compile step copies
`libs.tech/combined` into `build/pdk/sky130A/` (the kit is never written) and multiplies the
xhigh_po body expression by the card's own `1 + tc1 (T - 25) + tc2 (T - 25)^2` through
`temper`.  `tests/test_kit_facts.py` checks both: TC about 0 in the shipped model, about
-2470 ppm/C in the copy.  The datasheet also reports the oscillator's TC with the model as
shipped (`tc_mode=model`), and the resistor-unit TC in both modes.

## 2. The negative-/positive-TC share of the 80 kOhm unit

The oscillator's period is T/2 = k R C + t_delay.  The PTAT currents cancel in k R C, so the
resistor's TC and the drift of t_delay are what move the frequency.  t_delay is mostly slew
time, which scales as 1/I with I PTAT: TC(t_delay) = -1/T_abs = -3225 ppm/C at 37 C.  The
hand analysis therefore asks the resistor for TC_R = -(t_delay/T') TC(t_delay), and the TC
sweep of the two simulated flavours picks the share that gives it.  The share is bounded below
by a real negative-TC strip in every unit (2 squares; the brief asks each unit to combine both).
On SG13G2 the positive flavour (rppd, +155 ppm/C) cannot reach the target; the unit is then
the 2-square rhigh strip plus rppd, and the datasheet shows what is left.

## 3. Corners named by what they do

SKY130's sections `sf` and `fs` are the reverse of the library's header comment (simulated
Id: section `sf` has a fast nfet and a slow pfet).  Corners are named `snfp` (slow n, fast p)
and `fnsp` in both kits; each kit module maps them to its sections.  A test re-checks the
orientation with ngspice.

## 4. Transient settings

Our nodes hold about 1 fC.  With ngspice's default charge tolerance (1e-14 C) the truncation
error check is blind on them: the sky130 flip-flops mis-captured and the SG13G2 PSP runs
stopped with "timestep too small".  With the default trtol (7) the crossing instants
scattered by +-0.5 % from cycle to cycle.  The benches use `method=gear chgtol=1e-18
trtol=1`: the half period then repeats within 20 ppm.  `OMP_NUM_THREADS=1` per ngspice;
decks run side by side instead.

## 5. Comparator output chain

The OTA output moves at a few V/us.  A standard cell on such an edge draws tens of uA of
crowbar current for hundreds of ns.  The chain after the OTA is four current-starved
inverters with limits 2, 12, 72, 432 PTAT units (ratio 6: each stage costs about 6 C dV per
edge) and the last is a Schmitt trigger, so 'cross_n' snaps in a few ns and every standard
cell input sees a fast edge.  A first version with three stages and the discharge driven
from a slow node let the discharge loop settle half-on (the switch partly on, V_CAP held at
V_REF): a relaxation oscillator needs its discharge decision to be regenerative.

## 6. The bench view of the ladder (series units merged)

Profiling the oscillator transient on SKY130 showed 80 % of ngspice's time in the matrix load
of the ~200 kit resistor instances (each xhigh_po / high_po body is an expression resistor with
its voltage and substrate coefficients, evaluated at every iteration).  Transients therefore
simulate a *bench view* of the reference resistor (`build/<kit>/netlist/osc_bench.sp`): each
run of n units in series between two taps (the fixed string, bits 3..7) is one strip per
flavour of length n L + (n - 1) H W / R_sq, which adds back as body the n - 1 head pairs
it no longer has (H and R_sq fitted per flavour at 27 C by the resistor sweep).  Same devices,
same squares, the body mismatch of the sum (sigma ~ 1/sqrt(W L)); the parallel units of bits
0..2 stay as drawn.  The signed-off view (`osc.sp`, every unit its own `ladder_unit`) is what
LVS compares and what the ladder statistics (monotonicity, Monte Carlo) simulate.

The compile step measures the difference every run (bench `rref_dc`, codes 0/64/128/192/255,
-15..55 C, `ladder_views` in design.json and the datasheet): on this machine +20..+290 ppm
(SKY130) and +115..+377 ppm (SG13G2), moving by under 2 ppm/C between 20 and 42 C, i.e. a
static offset that the two-point trim removes and a TC error below 2 ppm/C.  The 6-digit
echo of ngspice limits the comparison to about 3 ppm.  Speed: 2x on SKY130's nominal run
(62 s against 110 s on an idle 8-core machine), 2.5x on SG13G2 at 20 us.

## 7. Segmented transients

Supply and trim code are bench sources, so one transient can step through several
conditions (PWL, 1 us ramps): the two calibration codes in one run, the three supplies of a
temperature in one run.  Measurement starts at the first comparator crossing after the ramp;
after a supply step alone the next half period is already settled (within 40 ppm of a
separate run on both kits, measured), after a code change one more is dropped (the first was
800 ppm off).  This halves the simulated time of the PVT grid and the per-sample Monte Carlo
calibration and saves a model load (3-5 s) per condition.  (Revised in section 20, third round:
with decision 18's bias, sky130's first half period after a supply step reads +256 ppm, and one
more is dropped there.)

## 8. Monte Carlo: statistical sections, decks of samples, offset limits

Process + mismatch from each kit's own statistical sections, chosen in the kit module:
SKY130 section `mc` (process, MC_PR_SWITCH=1) with `.param MC_MM_SWITCH=1` after it (the
later .param wins: with mismatch_factor=0 the draw equals section `mc` alone), plus the special
fets of the standard-cell flip-flops that only the corner sections include.  Section `mc`
gives the poly resistors and the MIM capacitor no process spread (GAUSS(0, rel, 1) around 0).
SG13G2 keeps process (`*_stat`) and mismatch (`*_mismatch`) in sections that each load a model
file; we load the mismatch section and lay the stat section's draws (its `*_norm` parameters
and `*_stat.lib`) over it.  `.option seed=N` fixes a draw on both kits (verified: same seed,
same numbers; another seed, other numbers); seeds start at 1.

A draw is made when the netlist is parsed, one per instance.  A Monte Carlo deck therefore
holds several samples as instances (10 comparator front ends, 5 reference ladders), so one
library load serves several samples; the chunk size is fixed, so sample i is the same sample
in `make mc` and `make mc-long`.

Offset: a bench feedback source holds the OTA output at VDD/2 (V_in = V_REF + V_out - VDD/2),
one operating point per temperature instead of a bisection (the typical offset agrees with a
28-step bisection to 1 uV).  Limits (cotile/mc.py): a static offset moves V_REF's crossing by
V_os/V_REF; the trim absorbs it but spends range, and the comparator gets 10 % of the +-50 %
range.  The trim cannot absorb the change of V_os/V_REF over 20-42 C (V_REF is PTAT x R, a
Vth-type offset is not), so its period effect gets what the +-1 % window leaves after the
design's systematic drift and 0.25 % for the supply.

Ladder: R_total(N) at all 256 codes in one DC sweep per deck, the code bits from bench
B-sources of the sweep variable (moving linearly between codes on SG13G2, where a jump of all
bits sent r3_cmc into gmin stepping), tight tolerances (the default reltol would blur a step by
0.3 kOhm).

## 9. trtol 3 for the frequency benches, 1 for jitter (revises section 4)

Re-measured on the present design (sky130, tt, 37 C, nominal deck and a 260 us run at code
192, ten half periods each; CPU seconds of one ngspice on an idle core):

| trtol | half-period scatter, cycle to cycle | mean vs trtol 1 | CPU vs trtol 1 | toggle flip-flop |
|---|---|---|---|---|
| 1 | +-6 ppm | - | 1 (98 s for 130 us) | correct |
| 3 | +-17..35 ppm | -100..+35 ppm | 0.67 | correct |
| 5 | +-50 ppm | -150 ppm | 0.58 | mis-captured: an output edge missing |
| 7 | +-80 ppm | +150 ppm | 0.42 | mis-captured (sky130 duty 74 %, sg13g2 doubled edges) |

The +-0.5 % scatter of section 4 belonged to an earlier comparator chain; the flip-flop
failure is new and decides.  The frequency limits are 3000 ppm (trim point) and 10000 ppm
(PVT), and every figure averages several half periods: `Kit.tran_trtol = 3` in
`cotile/kits/base.py`.  The jitter bench measures the cycle-to-cycle scatter itself and
keeps trtol 1.  SG13G2 keeps trtol 1 everywhere (`kit.tran_trtol`): at 3 its PSP runs stopped
on 'timestep too small' (start-up at VDD min, -15 C; ff 42 C).  The maximum step (200 ns) was tried at 50/100/500 ns: 500 ns moved the period
by -900 ppm, 50 ns by +300 ppm against 200 ns at no saving in CPU, so it stays.

The sky130 trnoise step went from 20 ns to 100 ns (white to 5 MHz, as on sg13g2): the
comparator decides over its ~1 us small-signal fall, so noise above ~1 MHz averages out, and
at 20 ns the jitter run was the longest of the short form (1000 CPU-s of about 6400).

## 10. Comparator pair and load sized for offset

The Monte Carlo of the last session gave an offset sigma of 14 mV on sky130 (pair 0.42 x
1.57 um): 30 % of the samples failed the static limit (10 % of V_REF = 15 mV).  The sizing now
follows Pelgrom (`analysis/ota.py: offset_sigma, offset_areas`):

    sigma_os^2 = 2 A_p^2 / (WL)_pair + (gm_load/gm_pair)^2 2 A_n^2 / (WL)_load

with the target sigma = static limit / 4 (`OFFSET_SIGMAS`, spec/mc.toml row offset_static since issue 11), a quarter of the variance left to
the load (its gate area slows the mirror pole), both devices kept at their inversion level
(W/L), L capped at the model range (10 um).  A_VT per flavour is a kit fact
(`MosFacts.avt`), re-measured by `tests/test_kit_facts.py` (100 devices per size in the kit's
Monte Carlo section, within 25 %): sky130 n 4.2 / p 6.0 mV um, sg13g2 n 3.8 / p 2.4 mV um.

Measured, 30 samples (sky130): a deck of 30 instances with one seed gave 3.8 mV, the three
decks of 10 of `make mc` 5.0 mV, against the hand target 3.8 mV; sg13g2 3.3 mV against 3.8.
Splitting the variance by doubling one device at a time (same draws): pair 8.9 mV^2 (hand
10.7), load 5.4 mV^2 (hand 3.6; the pair runs near IC 0.5, not the hand's 0.1, so gm_load /
gm_pair is 1.23 measured, 1.03 by hand).  The larger devices cost t_delay (2.25 -> 3.15 us
at tt, sky130), which the trim absorbs; the calibrability margin went from 0.37 to 0.30.

`make mc KIT=sky130` after the change (30 samples, calibration transients on 6): offset and
drift pass on all 30 (worst drift 0.64 % of 0.74 %); the mismatch-free circuit's offset is
0.25 mV.  A systematic-offset limit on the typical circuit was added (`mc.offset_limits`:
static limit minus 3 sigma of the sized random offset = 3.8 mV): with the wider pair the planted
doubled-W input device gives only +6.0 mV on sky130 (sky130's pMOS at this bias is far from
weak inversion), inside the static limit and absorbed by the trim; it is caught by this limit,
no longer by the period check.  On sg13g2 the same fault gives +19.7 mV.

## 11. SG13G2: device lengths chosen for leakage (f_pvt and i_total fixed)

The two SG13G2 misses of the short form (f_pvt +2.27 % at ff 20 C 1.08 V, i_total 155 nA at
ff) had one root: lv MOS leakage at ff on nodes that carry a few nA.  Measured with
per-device 0 V ammeters on every MOS terminal and every cell's VDD pin (a scratch
instrumented copy of the bench view, one 80 us transient, about 80 CPU-s), and with the
period split per segment (V_CAP at the start of the ramp, its slope, the comparator's
switching point by bisection on the front end):

- **Discharge switch** (2 x 0.15/0.5 in series): its off-current took 0.13 nA of I_CAP at ff
  20 C and 0.34 nA at 42 C (T' +1.5 % from 20 to 42 C); its on-resistance (R_on C = 31 ns)
  left 0.8..2 mV on C after the 0.15 us discharge pulse, more at low VDD and hot.  This
  residual, not charge injection, was the line sensitivity: V_CAP started 1.73 mV higher at
  1.08 V than at 1.32 V (tt 37 C, 0.16 us of T'), while V_REF / slope moved by -0.13 %.
- **Comparator at ff, hot**: the power-down nMOS on the OTA's first-stage output (x2, a
  high-impedance node, 0.15/0.5) leaked 0.05 -> 0.13 nA from 20 to 42 C; the static switching
  point moved +1.7 -> +4.0 mV (0.23 us of delay at 10 mV/us).  Without that device the shift
  was 0.41 -> 0.58 mV.  This was the "unexplained" comparator slowdown.
- **Current at ff, 37 C, 1.2 V** (153.8 nA in all): the 2 x 2 um nMOS start-up capacitor at
  VDD drew 6.3 nA of gate current (1.9 nA at tt), the start-up reset and PTAT power-down nMOS
  0.9 and 0.6 nA (the latter stolen from the PTAT diode), the starved inverters' off nMOS
  about 2 nA; standard cells 45 nA (about 25 nA static leakage, the rest crowbar and C V f),
  the PTAT units 89 nA as designed.

The lv nMOS has a reverse short-channel effect: off-current *rises* with L up to about 1 um
(W = 0.15 um, Vgs = 0, Vds = 0.1 V, ff 42 C: 51 pA at L = 0.15, 709 pA at 0.5, 959 pA at
1.0; on-resistance 4, 11, 22 kOhm).  The shortest device is the strongest switch and the
least leaky one, so (kit module facts, `tests/test_kit_facts.py` re-checks them):

| change (SG13G2 only) | kit attribute |
|---|---|
| discharge switch 2 x 0.15/0.15 (R_on C ~ 11 ns) | `dis_sw_w/l, dis_stack` |
| starved inverters and power-down nMOS at L = 0.15; inverter pMOS at 0.15 (off-current 85 pA at ff 42 C, faster last stage: less crowbar in the cells it drives) | `logic_nl, logic_pl` (sky130 keeps 0.5) |
| start-up capacitor as a 5.8 um MIM plate of the MOS capacitor's value | `mos_cap_leaks` (sky130: MOS capacitor) |

design.py reads `kit.logic_nl / logic_pl` for `inv_n, inv_p, en_n` and sets `su_mim_side`
when `kit.mos_cap_leaks`; ptat.sp.j2 draws the MIM when it is set.  The SKY130 netlists are
byte-identical (rendered and compared).  Steps, ff 37 C 1.2 V current: 153.8 -> 150.7 nA
(switch, power-down nMOS, MIM) -> 145.4 (logic nMOS) -> 143.9 (logic pMOS).

Short form after the change (`make check KIT=sg13g2`, 12/12 PASS): f_pvt worst -0.51 % (ss
20 C 1.08 V; tt -0.04..+0.27 %, ff -0.20..+0.43 %), i_total 143.3 nA at ff (tt 110.9, ss
103.8), line sensitivity -0.51 %/V (was -5.0), TC +79 ppm/C (was +240), comparator delay
at ff 0.52 / 0.51 us at 20 / 42 C (was 0.67 / 0.86), trim codes 124 / 122 / 125 (tt / ss /
ff; were 123 / 120 / 116).  V_CAP now starts within 0.2 mV of 0 at every VDD, so the dummy
switch for charge cancellation was not needed.  Not done: cascoding the PTAT mirrors (the
unit still rises 3 % from 1.08 to 1.32 V; it cancels in T' and now costs only t_delay's
+0.02 us), and the standard cells (25 nA of leakage at ff) are untouched.

CPU: the short form's ngspice runs took 5916 CPU-s (98.6 min; 67 min wall with 2 jobs) with
the machine at load 14-18 on 8 cores; `make check KIT=sky130` took 2190 CPU-s (19 min wall)
after it.  CPU seconds are not a stable cost measure on a shared machine: the same sg13g2
deck (tt 37 C, VDD 1.08 then 1.32 V, 2 segments) took 240 CPU-s at load ~18 and 60 CPU-s at
load ~5.  Within one batch, a crossing costs about 860 accepted time points (about 3000 below
10 ps per 130 us at trtol 1, chgtol 1e-18) and every ff run starts with failed dynamic gmin
stepping and source stepping.  Measured candidate, not adopted: chgtol 1e-16 (the value the
jitter bench already uses on sg13g2) cut that deck from 57 to 38 CPU-s (-33 %) and moved f by
-88 ppm (1.08 V) and -24 ppm (1.32 V), T' by 70 ppm; it was not run on the start-up, enable
and ff benches (the cases that once lost the step), so the setting stays.

## 12. The CI budget is CPU time: the CI form of the oscillator benches, SG13G2 at trtol 3

CI may run on 2 cores, so the suite's cost is its CPU time (`tests/conftest.py` prints a CPU
ledger per test at the end of every run, ngspice and the sign-off tools included;
`COTILE_RUN_LEDGER=file` logs every ngspice run).  Measured on a clean clone before this
change (sky130, CPU seconds of one ngspice each): the short form of the oscillator benches
cost 60 CPU-min on sky130 alone (stage A 17: calibration 150-200 s per corner, nominal 167 s,
start-up 34-135 s; stage B 43: jitter 521 s at trtol 1, PVT 75-200 s per run, current vs T
52-86 s per run, three model-as-shipped TC runs 170 s, enable 174 s), and SG13G2's ran at
trtol 1, its single calibration runs over 8 CPU-min.  One oscillator transient costs about
28 ms per time point, ~75 % of the points sit in the ~1 us around each comparator edge.

The CI form (`characterise.run(extras=False)`, tests/test_benches.py) keeps every spec row at
tt, ss and ff and drops only what feeds datasheet-only figures: the TC with the resistor
model as shipped (sky130) and the typical corner's 3 x 3 grid for TC and line sensitivity (tt
then runs the same box corners as ss and ff).  `make check` still runs everything.  The
calibration runs and the PVT box corners (20 and 42 C at VDD min and max) measure one half
period per condition instead of two: the half periods repeat within +-35 ppm.  The segments
that feed a current row (37 C nominal VDD, the current-vs-T runs) keep two halves, one whole
output period: the output charges its 50 fF from the supply once per output period, so one
half period reads up to 3 nA high or low.  Measured with one half everywhere (sky130, same
design, against the two-half form): f_trim -0.097 % (-0.102 %), f_pvt -0.405 % (-0.403 %),
i_total 114.3 nA (111.3 nA), and with no settling half the ff current ratio read 1.26x (1.18x):
hence the two exceptions.

The toggle flip-flop (sky130_fd_sc_hd__dfrbp_1 / sg13g2_dfrbp_1, by reference) is the one part
whose simulation depends on the tolerances: on sky130 at chgtol 1e-16 and trtol 3 it clocked on
both edges of `cross` (measured: an output edge at every half period), and with the larger pMOS
unit of section 13 its output moved with no clock edge at trtol 3 (nominal deck, duty 26 %).
The comparator's discharge edges are clean in the same runs.  So the benches that measure the
output itself (nominal: duty, output edge, current breakdown; enable) run at
`kit.output_trtol` = 1, and every bench that reads period and current from the discharge edges
(calibration, PVT, current vs T, start-up, Monte Carlo, faults) at `kit.tran_trtol` = 3.  The
output's switching is 50 fF x VDD x f/2 ~ 1.5 nA of the ~110 nA, so a flip-flop mis-simulated in
such a run cannot move a current row by more than that.  The jitter run reads the output
period as two discharge half periods (`measure.period_jitter`: the flip-flop divides those very
edges, and no noise source sits after the comparator), so it runs at trtol 3 too; its
numerical scatter (+-35 ppm of the half period) adds in quadrature to ~1500 ppm of jitter.

**Revised before landing: SG13G2 stays at trtol 1.**  In the clean-clone CI run of the present
design (after section 11's short devices) the tt -15 C current-vs-T run at trtol 3 read 284 nA
(current ratio 2.56x against 1.28x at trtol 1): a ~30 uA crowbar for ~300 ns before every second
crossing (every output rise), with the half periods unharmed, and the ss and ff calibration runs
lost their step at the enable edge (node nbias; 4 s each, then rerun at 1 by the runner).  The
cause is not explained yet; until it is, SG13G2 runs at 1 (the runner's rerun stays, for sky130).
What follows is the measurement that first moved it to 3.

SG13G2 moved to trtol 3 (section 9 kept it at 1): on the nominal run at tt the half periods
came out 15.5415 / 15.5397 / 15.5412 us against 15.5381 / 15.5380 / 15.5383 us at trtol 1
(+20..+50 ppm; the frequency limits are 3000 and 10000 ppm), and the run took 0.7x the time
points.  The runs that lose their step at 3 (start-up at VDD min -15 C, ff 42 C in section 9)
are rerun by the runner at trtol 1, and the rerun is printed.

## 13. The calibrated-error spread on sky130: the kit's active-CD draw per device, and the pMOS unit

**Status: superseded by section 18 (issue 12): the unit is 0.84 x 20 um, the process is drawn
per die.  What follows is the measured cause and the first sizing, as they stood.**  Merged
with the compact comparator tier of the layout issue, the W = 3.0 um unit makes the starved
inverters' current limits 7x wider (same W/L as 2..432 units, drawn as up to 7 parallel copies):
DRC and LVS stay clean, but the extracted wiring of st1, st2 and cross_n came out 30, 25 and
40 fF against the 13 fF per node the post-layout hand budget allows (tests/test_layout.py),
which would undo the post-layout fix; the bias line settles over ~4 half periods instead of one
(start-up 69.6 us against 37 us, every transient 4 half periods longer); and the post-layout
runs would all need repeating.  The miss stays visible in `make mc` (sky130: calibrated error
fails 3 of 6 samples).  It also matters what the draw is: `sw_activecd` belongs to the kit's
*process* section, meant as one draw per die, and ngspice re-draws it per device, so it acts as
a local width mismatch on top of the kit's own mismatch section.  Next step: draw the process
parameters once per sample (a top-level draw handed to the section) and re-run the 30 samples;
if the drift remains with the kit's mismatch alone, adopt the rule below with a starve bias that
is not a copy of the matched unit.

The Monte Carlo of section 10 failed the calibrated error (+-1 % over 20-42 C) on 3 of the 6
samples with transients (+2.97, -1.59, +1.53 %); the frequency TC differed between samples by up
to +-1500 ppm/C.  Measured on those samples (same seeds; split supplies, code 128, 20 and 42 C;
build/diag scripts of this session):

| seed | T/2 TC | T' TC | t_delay TC | k = I_REF/I_CAP at 20 C | TC of k |
|---|---|---|---|---|---|
| typical | +66 ppm/C | +313 | -1015 | 1.998 | 0 |
| 2 (+2.97 %) | +1702 | +2362 | -823 | 1.756 | +2070 |
| 3 (-1.59 %) | -803 | -656 | -1408 | 2.085 | -973 |

The ramp time T' = k R C carries the spread, and in it the mirror ratio k (R's TC, from V_REF
and I_REF, stayed at +380 ppm/C).  Switching mismatch off by device group (mult=1e12 on the kit
instance: the kit's AGAUSS is still drawn, in the same order, with sigma/1e6) did not remove it:
with the Pelgrom mismatch of M_REF and M_CAP off, k was still 1.843 with a TC of +1906 ppm/C.
The source is the kit's *process* section: section `mc` writes its process parameters as
`.param sw_activecd = {0} + ...*AGAUSS(0, 5e-09, 1)`, and ngspice draws them anew for every
device instance (measured with MC_MM_SWITCH=0: three identical pfets, |Vth| 0.9001 / 0.8967 /
0.8924 V).  With sw_activecd's AGAUSS removed from a copy of the section, seed 2 gave k = 1.938
with a TC of +80 ppm/C and T/2 TC -179 ppm/C; seed 3 +4 and -96 ppm/C.  A die-level active CD
(sigma 5 nm) thus acts as a per-device width mismatch, and the minimum-width pfet (W = 0.42 um,
our unit) turns it into a current error with a strong temperature dependence.  100 copies of a
diode at 15 nA (PTAT), L = 10 um:

| W (um) | section mc alone: sigma at 37 C | error 20 C / 37 C | sigma of the change 20-37 C | tt_mm (Pelgrom) alone: change 20-37 C |
|---|---|---|---|---|
| 0.42 | 1.76 % | 1.68 | 1.20 % | 0.21 % (ratio 1.05) |
| 0.84 | 0.31 % | 0.82 | 0.06 % | 0.17 % |
| 1.68 | 0.09 % | 1.07 | 0.006 % | 0.12 % |
| 4.2 | 0.12 % | 0.99 | 0.001 % | 0.07 % |

(nfet_01v8 at W = 0.42: 1.5 % with a flat temperature dependence, 0.07 %.)  Whether the kit
means this draw per device or per die, a matched pair at the minimum width of a flavour whose
current follows the width this steeply is poor design; the pMOS unit now starts at the next bin
(kit fact `pfet_facts.wmatch = 0.84`, re-measured by `tests/test_kit_facts.py`).

The Pelgrom part behaves as a V_T mismatch: the error at 20 C is 1.05 times the one at 37 C
(gm/I_D ~ 1/T).  The unit's area follows a rule (`analysis/mirror.py`):

    sigma_k = (gm/I_D) A_VT sqrt(2) / sqrt(W L),     3 sigma_k (T_trim - T_lo)/T_lo (T'/T_half) <= 0.5 %

0.5 %: of the window, after the supply's 0.25 %, the random rest (0.74 %) is shared in
quadrature with the comparator's offset drift, which keeps sqrt(0.74^2 - 0.5^2) = 0.55 %, its
measured 3 sigma over 20-37 C.  The rule's 1/T and ACM gm/I_D are conservative (measured:
ratio 1.05 against 1.058, gm/I_D 1.2x lower at IC < 1).  At L = 10 um the unit widens: sky130
W = 3.0 um (IC 0.2) from 0.42 um (IC 1.3); sg13g2 keeps 0.33 um (it meets the rule).  Every
pbias copy is this unit, so the starved-inverter limits scale with it; a scaled device wider
than 10 um is drawn as parallel copies (sky130 last stage 7 x 9.26 um).

Area: the osc layout as drawn by the present drawer (row width 90 um) goes from 0.0504 to
0.0592 mm^2 (limit 0.06): the wider pMOS raise every device tier, and the tiers already filled
the resistor array's height.  With a row width of 110 um the same netlist draws in 0.0544 mm^2
(measured, gdstk only; no DRC/LVS run in this session).  A budget of 0.4 % (W = 5.2 um) drew
0.059-0.080 mm^2.

Two bench settings changed with it (sky130, `cotile/kits/sky130.py`): the oscillator transients
take their operating point by gmin stepping (`.option noopiter`): plain Newton from 0 V found a
second solution of xhigh_po's voltage-coefficient expression, which turns negative past about
7 V per Efac (the nominal deck of the new unit, and MC seed 2 of the old one: fix_mid at
-3.4 kV, V_REF 2.8 V, 1.4 mA through the string, no oscillation).  And they run at trtol 1, as
sg13g2: at 3 the toggle flip-flop's output of the new design jumped with no clock edge (duty
26 % in the nominal deck; 50 % at trtol 1), the failure section 9 saw at 5.  About 1.5x CPU.

Measured after the change (sky130): `make mc` (30 samples, transients on 6, seeds as before):
offset 4.96 mV sigma, drift 0.193 % sigma (was 0.236 %), all 30 pass; calibrated error 6 of 6
within +-1 % (-0.99..-0.42 %), each sample's error moving by at most 0.41 % between 20 and 42 C
(was 0.6-3.6 %).  Those transients still dropped one half period after the enable; the new unit's
bias settles over ~4 (typical, code 64: 12.89, 13.66, 13.82, 13.86 us), so the trim read the
code-64 period short and landed ~0.6 % long.  Segmented transients now drop
`kit.tran_settle_start` half periods (sky130: 5): the CI short form then gives +0.08 % for sample
0 at 42 C (was -0.55/-0.76 %).  The mc datasheet is of the run before that fix (noted on it).
`make check` (also before it): 12 of 12 rows pass; trim error -0.24 % (tt), PVT -0.97 % (ff 42 C
1.98 V), current 113.1 nA, start-up 69.6 us (was 37.3 us: the larger gate on pbias), jitter
0.086 % (one unseeded trnoise draw, section 19), duty 49.98 %, calibrability margin 0.31.

## 14. Ladder monotonicity on sky130 (sample 16): left as a documented miss

`make mc KIT=sky130` finds 29 of 30 ladders monotonic; sample 16 steps -0.22 LSB at the MSB
(code 127 -> 128).  The MSB step compares bit 7 (32 units in series) with bits 0-6 (31.75 units),
so its sigma is about sqrt(63) sigma_unit.  Per 80 kOhm unit (xhigh_po 0.35 x 0.71 um + high_po
0.35 x 75.2 um), from the kit's model cards: Pelgrom body terms 0.0464/sqrt(W L) on xhigh_po
(9.3 %, 450 ohm) and 0.0206/sqrt(W L) on high_po (0.4 %, 300 ohm), heads ~80 ohm; and, as in
section 13, section mc's process CD drawn per instance: sw_polycd (sigma 1.5 nm) widens high_po
by 2 x 1.5 nm of 0.326 um, 0.9 % or ~690 ohm.  About 0.9 kOhm (1.1 %) per unit, 7 kOhm =
0.35 LSB for the MSB step, whose mean is 0.99 LSB: a negative step at 2.8 sigma, consistent
with 1 in 30 (the measured smallest step over all codes: 0.71 +- 0.25 LSB).

Unit matching at the kit's fixed widths: 0.69 um strips halve every term (sigma ~ 1/W at fixed
R), MSB sigma 0.18 LSB, a miss at 5.7 sigma.  But a 0.69 um strip of the same squares is twice
as long at a pitch of 1.93 um (0.69 + 1.24) against 1.59 um: 2.4x the area per unit.  The 69
ladder units are ~40 % of the resistor array (0.0285 mm^2), so +0.016 mm^2, on a layout at
0.059 mm^2 (section 13) of 0.06: not acceptable.  Widening only the xhigh_po strip (0.7 um long)
costs nothing but removes only its 450 ohm of the 900 (MSB sigma 0.35 -> 0.31 LSB): no fix.  The
MSB structure cannot help without area either (its variance is the 63 units' sum; a segmented,
thermometer-coded MSB needs more switches and a decoder).  The miss stays documented
(datasheets/sky130/mc.md); it is not in the CI short form (ladder on samples 0-4).

## 15. sg13g2 ladder sweep of deck seed 1003: not fixed (what was tried)

The ladder deck of seed 1003 stopped ("timestep too small") at N = 239.5, where five code bits
sit at VDD/2 at once (239 -> 240).  Tried in this session: a make-before-break path, one bit at a
time between codes (no point of the sweep with two bits between levels).  The same deck then
needed dynamic gmin stepping at 26 points, and source stepping failed and ngspice fell back to its
transient operating point at N = 30.25, 118.25, 135.0, 150.75 and 198.25-198.5 (16 min of CPU to
N = 206, then stopped by us): points with a single bit moving and integer codes with every
level digital struggle alike.  So the bit path is not the cause; the solver settings are (sg13g2
`mc_ladder_options`: abstol 1e-16 A on every branch of PSP and r3_cmc devices whose leakage is
fA).  The path change was reverted.  Next step, not run: abstol 1e-14 (with reltol 1e-6 on the
30 nA string current the step resolution stays ~7 ohm of a 20 kOhm LSB), with this deck as the
test.  `make mc KIT=sg13g2` was not rerun; datasheets/sg13g2/mc.md stays marked out of date.

## 16. One thread per ngspice run (the CI budget, revises the cost figures of 9, 11, 12)

ngspice here is built with OpenMP and evaluates its devices on `num_threads` threads: 2 when
the variable is not set (a deck that echoes it finds it unset; OMP_NUM_THREADS, which the runner
set, is not read).  The runner starts one deck per CPU, so every core carried two threads that
spin-wait for each other at each device-load barrier.  Measured on this 8-core machine
(2026-12-17), the SG13G2 calibration deck (`cal_tt`, 8825 time points), eight copies side by
side, unpinned:

| ngspice threads | wall per deck | CPU per deck |
|---|---|---|
| 2 (the default) | 334-344 s | 289-355 s |
| 1 (`set num_threads=1` in .spiceinit) | 32.5-34.3 s | 32.4-34.2 s |
| 2, one deck alone on a pinned core | 61 s | 40 s (37.6 user + 2.2 system) |

So every CPU figure taken with several decks running was inflated 3-10x, the more the busier
the machine: this is the "CPU seconds grow with load" of sections 11 and 12 and of the README
(60 CPU-s idle, 240 at load 18).  The runner now writes `set num_threads=1` at the head of the
`.spiceinit` beside every deck, ahead of the kit's own lines (`cotile/sim/ngspice.py`,
`ONE_THREAD`; `tests/test_runner.py` asks ngspice for the value it runs with, on both kits).

The same suite on a clean clone, 6 cores (taskset 0-5), before and after (CPU ledger of
`make test`; "before" on 8 cores, 2026-12-17):

| test | before | after |
|---|---|---|
| oscillator benches, sg13g2 | 88.5 CPU-min | 11.0 |
| oscillator benches, sky130 | 23.9 | 10.1 |
| store ci form, sg13g2 / sky130 | 5.9 / 3.8 | 5.1 / 3.3 |
| Monte Carlo short form, sky130 / sg13g2 | 3.7 / 0.9 | 2.9 / 0.6 |
| top-level short form, sg13g2 / sky130 | not run | 9.6 / 6.0 |
| Liberty re-characterisation, sky130 tt | not run | 5.3 |
| store short form (`make store`), sg13g2 / sky130 | not run | 20.6 / 9.1 |
| everything else | ~3 | ~3 |
| **all** | **129.8 CPU-min, 23.4 min wall** | **86.6 with the store short form, 56.9 without** |

The per-deck figures are now the same alone and side by side (the sky130 calibration deck: 21
CPU-s in the suite, 20 s alone), so the ledger is a cost, not a measure of the machine's load.
What is left in one sky130 deck: ~4.6 s of 20 is reading the models (sky130.lib.spice, 42 k
lines; the standard-cell file is not the cost: a deck with only the seven cells it uses read in
the same 4.6 s); saving only the measured nodes (`.save`) gained 2 %.  Neither was changed.

The store's short form stays in `make store` (not in `make test`): its benches are the ci
form's with more seeds, corners and patterns, and at 30 CPU-min it would take a third of the
budget.  The top-level bench's short form (tt, schematic, 4 x 16 store, with its fault) and the
Liberty re-characterisation now run in every CI run.

## 17. One list of what is not met: spec/unmet.toml (issue 11)

Four lists decided what CI forgave (spec/known_misses.toml, spec/store_known_misses.toml,
tests/cases/mc_known_misses.toml, tests/cases/top_known_misses.toml) and a strict expected
failure a fifth (the sky130 k-drift rule).  Each had its own keys and its own staleness rule, and
none held what was not built at all.  They are replaced by `spec/unmet.toml` and
`cotile/unmet.py`:

- A **figure** row: kit, block (osc, store, top), view (schematic, extracted), row (a spec row id
  or a named check: `mc_ladder`, `mc_cal_error`, `k_drift`, `fault:<fault>:<check>`, ...), the
  corner or the Monte Carlo samples where it applies, the limit (a spec row's must equal the
  spec's: a limit never moves), the figure of the design as it stands with its date and the
  command that measured it, the reason and next step, and every attempt (date, tried, result).
- A **not_built** row: what, the brief's words it answers, the command that will build or run it.
  The SG13G2 layouts, the figures after extraction, the top-level bench on extracted views, the
  hand-over views not written, and the brief's next releases are rows until they exist.
- The tests hold their verdicts against the list with `unmet.reconcile(kit, block, view,
  {(row, corner | sample | None): passed})`: a miss no figure row covers fails, and so does a
  figure row whose scope the test measured and found met.  A row's scope keeps a CI short form
  honest: sky130's ladder row names sample 16, which the CI ladder (samples 0-4) does not run,
  so the CI neither forgives a new failing sample nor calls the row stale.
- `make release` refuses while a row is left, unless it is marked out of reach with its analysis
  and three recorded attempts.  `make unmet` prints the table.

The brief's current figure is a row again (issue 11 item 9): `i_typ`, at most 100 nA at tt, 37 C,
nominal VDD ("of the order of 100 nA"), beside the milestone's worst-corner `i_total` 150 nA,
which stays.  Both kits miss it on the schematic (108.9 / 110.9 nA) and sky130 after extraction
(142.9 nA on the earlier layout of 2026-12-16; 142.0 nA on the layout of 2026-12-17, issue 33);
those are rows of the list until the design meets it.

Writing the list meant running what had no recorded run.  `make faults` on both kits (2026-12-17,
`python -m cotile.faults`: sky130 7.0 CPU-min, sg13g2 8.9) catches the doubled OTA input by its
offset and the MSB half unit by monotonicity, as the CI short form does, but not by the period
halves the brief names: the doubled input's offset (+5.96 mV sky130, +19.55 mV sg13g2) is absorbed
by the two-point trim (codes 77 and 94 against 88 and 124; f_pvt +0.361 % / -0.482 %), and the half
unit moves the trimmed code by one (89 / 125), -0.278 % / -0.225 % at the trim point and
-0.536 % / -0.411 % over 20-42 C, inside f_trim and f_pvt (sky130 again on the patched copy of
issue 35, `python -m cotile.faults --kit sky130 --only msb_unit_half`, 2026-12-17 23:37 UTC: code
89, -0.198 % at the trim point, -0.447 % over 20-42 C; fault-free +0.180 / +0.416 %).  They are rows of the list
(`*_osc_fault_ota_period`, `*_osc_fault_msb_cal_error`); what the brief's period check should see
is a question for the brief's owner, and no limit moves for it.

## 18. Process per die, mismatch per device; the pMOS unit at 0.84 x 20 um (issue 12)

**Decision.**  The Monte Carlo draws the kit's *process* parameters once per sample (per die)
and its *mismatch* per device; `make mc` and the datasheet use that draw.  The kit's section `mc`
as ngspice evaluates it (every process parameter drawn anew for every device instance) is kept as
a stress form, `make mc DRAW=device`, with its own page.  The design passes the calibrated error
(+-1 % over 20-42 C x VDD min and max after the two-point trim) on 30 of 30 samples both ways.
The pMOS unit (every pbias copy) is 0.84 x 20 um, sized by the post-trim error rule of
`cotile/analysis/mirror.py`; sky130's m-fold devices are written `m=k mult=k` so that their
mismatch is that of k copies.

**How the kit draws, measured.**  sky130's models carry two kinds of statistics.  Mismatch:
every device's AGAUSS terms divided by sqrt(W L mult) (sections `*_mm`, MC_MM_SWITCH).  Process:
`models_global.spice` lists 49 parameters in a (commented, Spectre-form) `statistics{ process{
vary ... } }` block: oxide thickness, poly and active CD, global V_T shifts of each device type,
junction capacitances, the sheet values of every resistor and of the MIM capacitor.  The ngspice
section `mc` writes some of them as `.param x = {nominal} + ...AGAUSS(...)`, which ngspice draws
anew wherever the parameter is used, i.e. per device instance (three identical pfets:
|V_T| 0.9001 / 0.8967 / 0.8924 V, section 13), and gives the resistor and MIM sheet values
`GAUSS(0, rel, 1)` around 0, i.e. no spread at all; the global V_T shifts it does not vary.
A process parameter drawn per device double-counts local variation: the kit's own poly-resistor
mismatch (xhigh_po 4.64 %/sqrt(W L), high_po 2.06 %, "based on data") is its local variation,
and the per-device poly CD adds 0.9 % to every 80 kOhm unit on top of it (section 14); the
per-device active CD turns the minimum-width pMOS into a temperature-dependent current source
(section 13).  Silicon has one oxide, one CD and one sheet value per die.

**Per die, how.**  `cotile/kits/sky130.py` reads the kit's statistics block (`process_statistics`:
name, gauss or lnorm, sigma, percent) and the nominal values from the section's parameter files,
draws one die per seed with numpy (`process_die`, PCG64 at seed + 700000: its own stream beside
ngspice's `.option seed`), and writes a library file per die (`die_library`, build/pdk/die/):
the kit's section tt_mm (MC_MM_SWITCH=1) with its three parameter files inlined at the die's
values.  A copy, because a later `.param` does not replace a parameter the kit wrote with a random
function (measured: an override of sw_activecd or of the xhigh_po sheet after the section changed
nothing); the plain *_mc parameters of models_global.spice are set after it.  Tested
(`tests/test_kit_facts.py`): within a die two identical resistors and pfets are identical
(mismatch off), the xhigh_po sheet spreads from die to die by the kit's 4 % (12 dies), the same
seed gives the same die; in the per-device form the sheet does not spread and identical pfets
differ.  A DC deck of the Monte Carlo holds 10 samples (offset) or 5 (ladder) of one die; the
figures it checks are differences between matched devices.  SG13G2 keeps its per-device draw
(`mc_draws`: the kit module offers only what it can).

**m-fold devices.**  sky130's AGAUSS divides by sqrt(l w mult), not by m: an `m=2` instance took
one draw at the sigma of one copy (100 pfet 0.42 x 10 at 15 nA, tt_mm: sigma of I/m 3.64 % at
m = 1, 4.26 % at m = 2, 2.72 % at m = 2 mult = 2; independent copies 2.57 %).  kit.pfet / kit.nfet
now write `mult=m` beside `m=m` (netgen deletes mult before LVS; the layout draws m devices); the
PTAT core's M2 (m = 8), M_REF (2) and M7 (2) match as their copies do.  Test: a deck of 500 copies
each (`test_sky130_m_fold_device_matches_as_its_copies`; pfet 0.84 x 20: sigma of I/m 1.92 % at
m = 1, 1.33 % at m = 2 mult = 2, 1.97 % at m = 2 alone; nfet m = 8 / m = 1: 0.34).

**The rule** (`analysis/mirror.py`).  The two-point trim at 37 C removes every static error;
the part of a V_T-type error that comes back at T is e (T_trim - T)/T (gm/I_D ~ 1/T; V_REF = PTAT x R
while V_os is a V_T mismatch).  At 20 C, the far edge, (37 - 20)/293 = 0.058.  Three
sample-to-sample terms, in quadrature:

    sigma_20 = sqrt((sigma_k^2 + sigma_os^2) (d s)^2 + sigma_q^2),   3 sigma_20 <= 1 - 0.25 - 0.10 %

sigma_k = (gm/I_D) A_VT sqrt(1/k_ref + 1/k_cap) / sqrt(W L) (the mirror ratio I_REF/I_CAP, each copy
its own draw), sigma_os / V_REF = 2.5 % (the comparator as sized, section 10), s = T'/T_half = 0.908,
sigma_q the trim's rounding (half a 0.40 % code step, uniform: 0.104 %), 0.25 % the supply's share
(spec/mc.toml), 0.10 % kept for the typical design's own drift (its TC, -27 ppm/C card: 0.05 %).
Result: sigma_k <= 2.61 %, W L >= 14.8 um^2.  The unit keeps W >= wmatch (0.84 um) and its W/L
(0.042, the inversion level of the 0.42 x 10 unit), so it goes to L = 20 um (the pfet bins reach
20.2 um; kit fact `lmax`): 0.84 x 20 um, 16.8 um^2, sigma_k 2.44 %, 3 sigma_20 0.63 % of 0.65 %.
The 0.42 x 10 unit gives 0.92 %.  Keeping W/L keeps every pbias copy's ratio and the starved
inverters' current limits at their size (no 7x wider limits as with the 3.0 x 10 unit of
section 13).  SG13G2's unit grows by the same rule from 0.33 x 10 to 0.50 x 10 um (its L stays at
10 um; 3 sigma_20 0.65 %).

Checked against the kit (100 M_REF / M_CAP pairs, k = 2/1, mult, one seed; build diag of this
issue):

| unit | draw | sigma_k at 37 C | sigma of the change 37 -> 20 C | ratio to the static error |
|---|---|---|---|---|
| 0.42 x 10, m=2 without mult | per die | 5.28 % | 0.265 % | 0.050 |
| 0.42 x 10 | per die | 4.70 % | 0.237 % | 0.050 |
| 0.42 x 10 | per device | 5.46 % | 1.803 % | 0.330 |
| 0.84 x 20 | per die / per device | 2.37 / 2.39 % | 0.143 / 0.145 % | 0.060 |
| 1.5 x 20 | per die / per device | 2.00 / 1.92 % | 0.111 / 0.107 % | 0.055 |
| 3.0 x 10 | per device | 2.14 % | 0.098 % | 0.046 |

The rule's sigma_k (4.89 % and 2.44 %) and its d = 0.058 agree with the kit; at 0.84 um the
per-device active CD no longer matters.  The comparator offset, the other term, measured
3.92 mV sigma on 100 samples (seeds 100-109; pair 9.6 mV^2, load 5.5 mV^2 by switching the other's
mismatch off), 2.59 % of V_REF against the sized 2.5 %; the 30 samples of `make mc` (its deck seeds
1-3, the same in every run since issue 3) read 4.9 mV, which is why section 10 saw 5.0.

**What it costs.**  ~150 um^2 of gate on pbias (was 38): the PTAT loop settles with tau ~7 us.
Half periods after the enable at code 64, 37 C: -5..-6 %, -0.7..-0.9 %, -0.10 %, -0.02 % of their
settled value (tt, ss, ff; the enable leaves one short start-up crossing first); code 128 at
-15..55 C one half period sooner.  `tran_settle_start` = 4 (was 1), which leaves <= 160 ppm; the
top-level bench's oscillator run and the post-layout benches drop as many (the top-level bench
read +0.525 % at tt with one dropped, +0.179 % with four).  A sky130 oscillator deck:
calibration and PVT decks 25-30 CPU-s (were ~20).  Start-up 43.7 us (was 37.3).  The OTA tail
and M7 are unit copies too, so the comparator cell's tier is wider (layout below).

With the new unit the top-level bench's planted fault (two trim-bus wires crossed) stopped with
"timestep too small" in phase 1, the oscillator disabled: when the latches switched, the solver
put the floating ladder at -3.6 .. +6.1 kV, on the negative-resistance branch of xhigh_po's
voltage factor (1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2), zero at V Efac = 6.97 V), the branch
section 13 met at the operating point.  Tighter tolerances, gear, rshunt and gmin did not help.
The card copy of the library now bounds that factor at 0.5 (kit module; reached only past
V Efac = 5.9 V, where no strip of the circuit goes: every figure is unchanged, test
`test_sky130_xhigh_po_voltage_factor_bounded_in_the_card_copy`); the fault deck runs and is caught
(-18.95 %).

**Results** (`make mc KIT=sky130`, per die: exit 0, 722 s on 4 cores, 45 CPU-min of ngspice;
`make mc KIT=sky130 DRAW=device`, exit 1 on the ladder's listed sample 16 only, 1055 s; 2026-12-17; each
30 samples, every sample trimmed by the two-point flow at 37 C and read at 20 and 42 C x 1.62 and
1.98 V; datasheets/sky130/mc.md, mc_device.md):

| | per die | per device |
|---|---|---|
| calibrated error, worst of the 4 points, 30 samples | -0.71..+0.76 %, 30 of 30 | -0.60..+0.43 %, 30 of 30 |
| worst margin to +-1 % | 0.240 % (sample 6, 20 C, 1.62 V) | 0.401 % (sample 16) |
| error at 20 C, mean of the two supplies | +0.10 +- 0.256 % | +0.02 +- 0.207 % |
| rule's sigma_20 (as sized / with the run's offset sigma) | 0.211 / 0.238 % | 0.211 / 0.239 % |
| trimmed codes | 47-116 | 66-101 |
| calibrability margins (lower side) | >= 0.199 | >= 0.254 |
| offset sigma, drift sigma | 4.93 mV, 0.182 % | 4.96 mV, 0.193 % |
| OTA gain at the switching point | >= 6670 (limit 595) | >= 6670 |
| ladder | 30 of 30 monotonic, >= 0.518 LSB | sample 16 at -0.218 LSB (section 14, listed) |

Per die the trimmed codes spread twice as wide (the resistor and MIM sheets now spread, 4 % and
2.7 %), and the calibrability margins stay >= 0.2.  The 20 C error's spread per die, 0.256 %,
agrees with the rule's 0.238 % (30 samples: +-13 %); it correlates with t_delay at the trim point
(-0.76), which is the comparator's offset seen as a later crossing.  The sheet ratio of the two
resistor flavours, now drawn per die, moves the unit's TC by 11.5 ppm/C sigma (40 dies), 0.02 %
at 20 C.  Before this issue (0.42 x 10, per device): 15 of 20 samples missed, sigma 1.63 %.

**The CI form** (`tests/test_mc.py`): offset and OTA gain on 30 samples, ladder on 5, and three
samples trimmed and read at 20 and 42 C x VDD min and max, per die (CPU below).  The offset bench's
feedback residual (zero by construction, 460 of 460 samples) is replaced by the OTA's DC gain at
its switching point: a second operating point with the bench's set point raised by 0.1 V, A =
dV_out / (0.1 V - dV_out), held against (VDD/2) / (0.1 x static offset limit) = 595 (spec/mc.toml
row ota_gain).  Typical 7142, samples 6670-11110.  Planted: `ota_output_stuck` (the output shorted
to VDD: gain 0) and `ota_output_leak` (36 MOhm from the output to ground, 5/6 of M7's current at
the switching point: gain 262, and an offset reading of -0.35 mV that passes every offset limit),
both caught by the gain check only where the fault-free circuit passes it.

**Benches, layout, CI** (sky130 unless named; CI form `tests/test_benches.py`, 2026-12-17):
every row passes but i_typ (listed).  f_trim +0.180 % (tt), f_pvt +0.409 % (tt 20 C 1.62 V),
i_total 112.2 nA (worst corner), i_typ 111.2 nA (was 108.9), current ratio 1.22x, edge 0.39 ns,
duty 49.9 %, jitter 0.132 % of T (one unseeded trnoise draw; seeded: section 19), start-up 43.7 us (ss -15 C), calibrability >= 0.304; sg13g2
(unit 0.50 x 10): f_trim 0.135 %, f_pvt 0.388 %, i_total 143.3 nA, i_typ 111.5 nA, ratio 1.64x,
jitter 0.282 % (the same kind of draw), start-up 27.9 us, calibrability 0.455.  Top-level bench (tt, schematic): +0.179 %,
its fault caught.  Layout: DRC (Magic drc(full), KLayout) 0 errors, LVS match, layout rules clean
on rref and osc; osc 297.8 x 191.7 um = 0.0571 mm^2 (was 0.0552; limit 0.06), five device tiers;
extracted chain wiring (fF, total C): x1 11.4, x2 5.5, cmp 11.6 (was 9.2: the OTA's tail and
second-stage load are 20 um long now), st0 8.9, st1 8.4, st2 11.5 (the chain check's nodes,
limit 13 fF: cmp largest, pass), cross_n 12.6 (not a checked node; 12.6 before too).  The post-layout figures (make postlayout) were
not rerun (issue 13); they were on 2026-12-17 (issue 33: docs/layout.md, datasheets/sky130/postlayout.md).

CPU of what changed in `make test` (4 cores, one thread per ngspice): Monte Carlo short form
sky130 4.9-5.9 CPU-min (was 2.8: three samples, two temperatures each, and the gain's second
operating point), sg13g2 0.9-1.0 (0.6); oscillator benches sky130 11.2 (9.0-10.1), sg13g2 10.6
(11.0-11.6); top-level short form sky130 6.1 (5.1-6.0), sg13g2 8.4 (7.9-9.6); new kit-fact tests
1.1 (the deck of 500 copies per kind 0.7); planted OTA faults 0.1 each.  About +7 CPU-min on the
51.8 of the last clean-clone run: near 59 of the 80 budget.

**Review of this section (issue 12).**  Two of its figures do not hold as written; neither was
changed here (one is a sizing input, the other needs a deck change):

- The rule's systematic reserve, 0.10 % "for the typical design's own drift (its TC, -27 ppm/C
  card: 0.05 %)", was set from the datasheet of the 0.42 x 10 um unit.  This issue's datasheets
  (0.84 x 20 um unit) read -72 ppm/C on sky130 (card) and +78 ppm/C on sg13g2: 0.12 and 0.13 % from
  37 to 20 C, above the reserve; the per-die Monte Carlo's 20 C mean, +0.10 +- 0.05 %, agrees.  With
  the measured drift the rule's sum is 0.63 + 0.25 + 0.12 = 1.01 % on sky130 (sg13g2 0.65 + 0.25 +
  0.13 = 1.03 %); the reserve's own reason (twice the drift) would ask for 0.25 % and a larger unit
  on both kits.
- The OTA gain figures (typical 7142, samples 6670-11110, and the mc pages' gain rows) are the print
  resolution, not the gain.  The bench echoes v(cmp) at both operating points with 6 significant
  digits (`echo $&x` ignores `option numdgt`), i.e. to 10 uV where the output sits at or above 1 V,
  and A = dV / (0.1 V - dV) divides by ~10 uV at A ~ 1e4.  The same deck with the difference taken
  inside ngspice (sky130, die seed 1, 10 samples x 3 temperatures) gives 9870-10360 where the echoed
  values read 6670-14280.  At the limit (595, a denominator of 168 uV) the reading is good to a few
  %, so the check holds; but a gain above ~2e4 can read dV >= 0.1 V (`mc.ota_gain` returns
  infinity, a pass), and an OTA in positive feedback (dV just above 0.1 V) reads the same.  Fix:
  echo v(cmp) - v(vmid), a small number that keeps its digits, at both points.

## 19. The jitter bench draws its own noise at a fixed seed; the figure carries its interval (issue 37)

**What ngspice does.**  spec/conditions.toml said the jitter bench's trnoise "draws from a
fixed seed: the same jitter on every run".  It did not: the same sky130 deck gave 0.123, 0.152,
0.220 and 0.236 % of T (issue 37), 0.166 % in this issue's `make check` and 0.132 % in section
18.  Small decks on ngspice 45 here (2026-12-17; `trnoise(1 1u 0 0)` into 1 kOhm, 10-20 us,
the value at a fixed time over three runs; trrandom in the same deck beside it):

| the seed given by | trnoise | trrandom (same deck) |
|---|---|---|
| nothing | new every run | new every run |
| `.option seed=1` | new every run | the same |
| `set rndseed=1`, `=7`, `=8` in .spiceinit | new every run | new every run |
| `set rndseed=7` in .control | new every run | new every run |
| `setseed 7` in .control, before `tran` | new every run | the same |
| getpid() pinned by an LD_PRELOAD shim (diagnosis only) | the same, with no seed, seed 1 or seed 2 | the same |

So trnoise's sequence depends on the process id and on nothing a deck can set.  ngspice's
source says why (frontend/trannoise/wallace.c, `initw`): it calls `srand(getpid())` and fills
the pool of 4096 Gaussian numbers that trnoise reads; later pools are remixes of that pool, so
the values stay the process id's.  trrandom, which reads ngspice's main generator, changed from
run to run too when nothing seeded it, and repeated with `.option seed` or `setseed`.  AGAUSS
and GAUSS of a `.param`, what the Monte Carlo uses, are drawn while the netlist is read, from the
generator that `.option seed` / `setseed` set.

**Decision.**  The jitter bench draws the waveform of `trnoise(NA NT 0 0)` itself: 0 at t = 0,
then one Gaussian sample of rms NA every NT, linear in between, from numpy's PCG64 at
spec/conditions.toml [oscillator] noise_seed, and writes it into the deck as a PWL source
(`cotile/sim/benches.py` `noise_source`, about 2700 points for 270 us at 100 ns).  NA and NT are
sized as before (.noise at the static bias point, white-equivalent over 1 kHz-1 MHz; NT 100 ns).
It is the same waveform model and the same breakpoints (sky130: 24,398 time points against
24,472 with trnoise), and the same cost: the two sky130 decks side by side on one core took
235.9 and 233.0 CPU-s (PWL, trnoise).  The same inputs now give the same deck byte for byte and
the same figure: `python -m cotile jitter --kit sky130` twice gave identical results to the last
digit.  A future ngspice that seeds trnoise would fail `tests/test_jitter_noise.py`
(`test_ngspice_trnoise_is_not_fixed_by_its_seed`), the sign to reconsider.

**The Monte Carlo seeds hold.**  `.option seed=N` (the kits' `mc_seed_lines`: cotile/mc.py's
decks, the transient samples, the store's retention decks) and `setseed N` + `mc_source` (the
store's cell Monte Carlo) draw while the netlist is read, and give the same draw in another
ngspice process: `tests/test_mc_seeds.py` (both, on plain AGAUSS decks, 1 CPU-s).  With the
kits' own statistical lines (tt, section mc; two nMOS and a pMOS diode, op; seeds 1, 1, 2 in
three processes; 2026-12-17): sky130 and sg13g2, both mechanisms, the same seed gave the same
gate voltages to the printed 6 digits and seed 2 others, and the two nMOS differed (mismatch
drawn).  sg13g2's lines are held in `make test` by `tests/test_mc.py`
(`test_same_seed_same_numbers`); sky130's three decks cost 35 CPU-s and are not.  sky130's die
(process per sample) comes from numpy's PCG64 already.  Nothing changed there.

**The interval.**  An rms from n periods is one draw: for independent Gaussian periods
(n - 1) s^2 / sigma^2 ~ chi2(n - 1), so with 95 % confidence
s sqrt((n - 1) / chi2_{0.975; n-1}) <= sigma <= s sqrt((n - 1) / chi2_{0.025; n-1});
at 7 periods 0.644 s .. 2.20 s, and s itself scatters about 1/sqrt(2 (n - 1)) = 29 % (one sigma)
(`cotile/sim/measure.py` `rms_interval`).  The periods are independent samples because the ramp
restarts from the reset level every half period.  The interval is the sampling error of the
draw only: the noise model (one white-equivalent source at the comparator input, at tt 37 C) is
not in it.  The jitter row now judges the interval's upper end against the limit, which stays
1 % of T: a pass says the rms is below 1 % at 95 % confidence, not that one draw came out below
it.  With 7 periods the upper end is 2.2 x the estimate; both kits keep a wide margin (below).
The row's item says so, and the datasheet gives the estimate, the interval, the number of
periods and the run that made it.  The trnoise draws of this design seen so far lie inside the
intervals below (sky130 0.123-0.236 %, sg13g2 0.165-0.294 %).  More periods would narrow it
(28 periods: 0.79 s .. 1.36 s) at about four times the CPU of the run; not needed for the
verdict.

**Figures** (2026-12-17).  The other figures of both datasheets are from `make check KIT=<kit>`
(its two commands, `python -m cotile sim --kit <kit>` and `check`, one job on one core, run on a
copy of commit e73cfe2, whose benches this issue does not change: every figure but the jitter
equal to the committed datasheet's); the jitter then re-made by `python -m cotile jitter --kit
<kit>` with this issue's bench, and the datasheet by `python -m cotile datasheet --kit <kit>`.

| kit | rms (seed 1) | 95 % interval | periods | judged | before (trnoise, one draw) |
|---|---|---|---|---|---|
| sky130 | 0.117 % of T (35.8 ns) | 0.076..0.258 % | 7 | 0.258 %: PASS | 0.2357 % (datasheet), 0.166 % (this issue's make check) |
| sg13g2 | 0.206 % of T (62.8 ns) | 0.133..0.453 % | 7 | 0.453 %: PASS | 0.1652 % (datasheet), 0.294 % (this issue's make check) |

Each `python -m cotile jitter` ran twice per kit: identical results (every number of the jitter
entry, and the noise density).  CPU of one jitter transient: sky130 228-276 CPU-s on a shared
core (the trnoise deck beside it 233), sg13g2 106-127 CPU-s on an idle one; the time points
match trnoise's (sg13g2 20,171 against 20,169).  `make check` here: sky130 39.5 CPU-min of
ngspice (80 min wall, the core shared), sg13g2 35.7 (64 min).  New tests in `make test`:
`tests/test_jitter_noise.py` (three tiny ngspice decks and a trnoise pair, about 2 CPU-s),
`tests/test_jitter_interval.py` (no simulation), `tests/test_mc_seeds.py` (six plain decks,
about 1 CPU-s).

## 20. The CI budget: where make test's CPU goes, and the listed miss (issue 34)

The README holds make test to 80 CPU-min (2 idle cores, about 45 min; the brief's limit is 60
min).  The CI run of the landing of 2026-12-17 measured 126.3 CPU-min (8 CPUs, 36.3 min wall),
this machine 104.7 on 2 cores (58 min), so the gate the issue asked for (tests/run.py holds the
ledger against the README's figure) failed that landing.  What was done and found:

- **Where a deck's CPU goes.**  An oscillator transient's time points sit in the comparator's
  switching events (a sky130 PVT deck: two bursts of about 300 and 220 points within 50 ns each,
  about 900 per half period with the flip-flop), while the ramps cost 10 points per 2 us at the
  200 ns step limit (`rusage`: 72 % of the time in device load, 1122 equations).  A deck costs by
  the half periods it simulates.  Each benches deck is a start-up (sky130 drops 4 half periods
  for its PTAT loop, decision 18) and a few measured half periods, and every temperature of the
  spec rows needs a deck of its own (-15, 20, 37, 42, 55 C per corner; the calibration at 37 C
  before the trimmed code is known): 25 decks per kit, about half of the suite.
- **Tried on the benches, not adopted.**  The enable high from t = 0 (the bias from the
  operating point): the sky130 PTAT loop still needs three half periods (+3.5 %, +0.56 %,
  +0.08 %, then +40 ppm), one event saved.  chgtol 1e-16 in place of 1e-18: 31 % fewer
  iterations, but the settled half periods 160-280 ppm off the present ones; the accuracy
  options stay (decisions 9, 12).
- **Done.**  One deck slot per physical core shared by make test's two processes
  (cotile/sim/slots.py: at the start of the CI run 16 decks shared 8 CPUs); the top-level CI
  form's phase 1 without the step guide over the supply ramps, the fault's phase 1 ended after
  the read, the calibration read from the benches' run of the same deck, KLU in phase 1 (docs/
  top.md); the store ci form's fault without a hold and the Monte Carlo offset by a DC sweep
  (docs/store.md); the Liberty check from stored readings held to the library and the decks,
  one timing deck per kit simulated again (docs/store.md, "Liberty view").
- **Listed.**  What remains over the budget is the row `ci_cpu_budget` of spec/unmet.toml, with
  its best figure, the run that made it and the attempts above.  make test fails over the budget
  only where the row is missing; a run within it does not fail on the listed row (CPU time
  depends on the machine and its load, and the row leaves the list once the CI runner's own
  ledger is within the budget: see the second round below).
  The next steps this paragraph named (the benches' accuracy options, the sky130 parse) were
  taken in the second round below.
- **Measured after all of it** (2026-12-18, clean clone of 7f60fa8, 2 cores, the other six idle):
  108.7 CPU-min, make test 58.8 min, the whole .ci/run about 65 min, over the brief's 60 on 2
  cores (README, "CI budget").
- **Second round (2026-12-18, later).**  Done:
  - *sky130's FET cards narrowed* (cotile/kits/sky130_bins.py).  The kit's models_fet.spice
    keeps the 48 binned cards of each device inside its subcircuit, and they read instance
    parameters, so ngspice copied every card for every instance: expansion grew with the square
    of the device count.  ngspice now runs each sky130 deck (run.cir) with its libraries'
    models_fet.spice narrowed to the cards whose bin (widened by 0.1 % at each edge) holds a W, L
    of a device the deck instantiates (standard cells: only the cells it uses).  Same bins:
    copies of the osc PVT deck and of the top-level phase-1 deck gave the same waves byte for
    byte, and the benches' results.json of a run with it equals, figure for figure, the one of
    a run without; tests/test_kit_facts.py holds a deck with sizes on bin edges both ways and
    shows that a dropped card stops ngspice (no other bin taken).  Expansion + parsing, one
    core: top phase 1 93 -> 13.5 CPU-s (117.5 -> 56.9 in all), the store's leakage deck 47.1
    -> 3.1, its pattern deck 22.0 -> 2.1, a Monte Carlo offset deck 7.8 -> 2.4; the 500-copy
    m-fold test 1.17 -> 0.10 CPU-min.
  - *The Monte Carlo's CI form measures one half period per code and supply*, as the benches'
    CI form (decision 12; spec/conditions.toml [mc.forms.ci] halves): its PVT decks 158 -> 129
    us, 8509 -> 7711 time points.
  - Tried, not adopted (a tighter reference: trtol 1, chgtol 1e-19; copies of pvt_tt_20p0 side
    by side on eight cores): sky130 at its setting (trtol 3, chgtol 1e-18) reads the half periods
    after its start-up 50-510 ppm below the reference (sky130's scatter at trtol 3, decision 9:
    a numerical spread of about 0.05 % on its f figures, against the 0.3 % f_trim limit),
    chgtol 1e-16 170-390 ppm below, at 0.93x the CPU; sg13g2 at its setting (trtol 1, chgtol
    1e-18) within -79..+10 ppm, chgtol 1e-16 within -15..+53 ppm at 0.58x.  The whole sg13g2 CI
    form at chgtol 1e-16, side by side with the present one: 13.8 against 21.3 CPU-min, but two
    of 25 decks lost their step (pvt_ss_42p0 at 1.0 us, startup_min_cold at 22 us, node
    xosc.nbias) and the tt -15 C current read +1.7 % (i_ratio 1.643 -> 1.657): not adopted.
    sg13g2 at trtol 3: 33 % fewer time points, half periods 166 ppm off and +-80 ppm apart (the
    kit module's reasons for 1 stand).  KLU on sg13g2's store pattern deck: 0.94x.
    `ngbehavior=hsa` or `spe` on sky130: ngspice narrows the cards itself there (top phase 1
    expansion 79 -> 9.8 / 4.4 CPU-s), but the osc deck's time points and half periods moved
    (6254 against 6074 points, 100-200 ppm): those modes change other semantics too, so the
    narrowing is done in our code instead.
  - Found: CPU time on this kind of machine is not steady (README, "CI budget"): one sky130 deck
    alone on one CPU 25-29 CPU-s at about 04:20 and 34-64 at 06:05, 76 with eight copies at
    once.  The ledger's total moves by more than this round saved, so the row stays listed with
    each run's figure until the CI runner's own ledger is within the budget.
  - Measured after it (05:14-06:00, clean clone of c57adac, `taskset -c 0,1 bash .ci/run`, the
    other six idle): 82.4 CPU-min, make test 45.4 min, the whole .ci/run 45.8 min, within the
    brief's 60 on 2 cores.  The next run (06:11-07:13, d5532d9, the same command): 113.7
    CPU-min, make test 61.1 min, .ci/run 61.8 min, over them; its decks took 1.52x the CPU of
    the same decks in the run before.  The brief's 60 minutes on 2 cores are therefore not held
    at the host's slower speed, and the remaining cost is the work itself (the benches about
    40 %, sg13g2's top-level and store decks about 23 %).
  - Next, not done: a budget counted in work rather than CPU time (ngspice's iterations times
    equations per deck, which does not move with the host, against a figure calibrated on one
    machine), so that the gate and the README say one thing on every runner; and, where a CI
    form may measure less than the short form without losing a row: the Monte Carlo's
    transients on fewer samples (three sky130 samples cost about 6-9 CPU-min), one retention
    round of the store's CI pattern instead of two (about 3.5 CPU-min on sg13g2).
- **Third round (2026-12-18, afternoon).**  Done:
  - *make test as three processes* (tests/run.py, tests/conftest.py group_of): each kit's tests
    and the kit-free ones.  With two, the kit-free tests ran in the sky130 process, which ended
    11 minutes after the sg13g2 one on 2 cores while its chains of stages left a deck slot idle
    (the 05:14 run: sky130 + kit-free 45.3 min of tests, sg13g2 33.9).  A kit's build folder is
    still written by one process only: the kit-free process fails a test that opens, lists or
    writes one (an audit hook, tests/test_groups.py); the content-named caches under
    build/<kit>/pdk/sections, written through names unique to the process, are shared.  An
    audit of every kit-free test (a fresh clone, each file opened under build/<kit> recorded)
    found two that write build/sky130 (the library copy, the post-layout page's runs): their
    module, tests/test_layout.py, runs in the sky130 process (`build_kit` marker).
  - *Segmented transients at the trimmed code planned from its measured half period*
    (benches.plan_segments with th; stage B's PVT and current runs, the Monte Carlo's and the
    planted faults' trimmed runs).  The plan sized each segment from the code's half period
    estimated by R scaling with 20 % margin, so the windows held 1-3 crossings more than they
    measured: 18-25 % of a CI deck's crossings, each about 900 time points.  The half period at
    the trimmed code is known from the calibration (trimmed_half_period: the line through the
    two measured periods), and the kit module gives the start-up's crossings
    (tran_start_crossings, tran_start_time: read off every CI deck of both kits, 2026-12-18); the
    plan ends each window 0.35 half periods past the last crossing it needs.  A window that
    still misses one measures not ok, and the run is made again with the wide plan
    (characterise.rerun_missed; tests/test_plan.py plants a circuit 25 % slower than its plan).
  - *Found: a supply step's first half period was not settled on sky130.*  The docstring said
    "within 40 ppm of a separate run, both kits", from before decision 18's pMOS unit (the bias
    tau now ~7 us).  A run held at 1.98 V for 220 us after the step (tt, 20 C, code 88) settles
    at 15.2313 us (seven half periods, +-0.001); the first whole half after the step read
    +256 ppm, the second +52 ppm.  With the wide plan the measured window began wherever the
    step's ramp ended: in the CI run of 09:53 the ff 20 C and 42 C decks caught a crossing
    0.2 us after the ramp and read 1.98 V 1835 and 1861 ppm high in f (a half period 3600 ppm
    short averaged with a settled one).  The kit module now drops one half period after a
    supply step on sky130 (tran_settle_supply = 1), in both plans; sg13g2's first half read
    -72 ppm, none dropped.
  - *What the CI form reads now* (the CI form's benches and Monte Carlo of both kits, clean
    clones: ci7 = the wide plan, 09:53 run; the new plans at 10:42 (sg13g2) and 11:01 (sky130),
    `pytest tests/test_benches.py tests/test_mc.py -k short_form` per kit; no run needed the wide
    plan again).  Time points of stage B's PVT and current decks: sg13g2 81 794 against 96 129
    (0.85x); sky130 97 270 against 104 193 (0.93x: its one-supply decks 0.88x, its two-supply
    decks 1.00x, the half period saved now spent settling the supply step).  Frequencies: within +-70 ppm at VDD min and
    nominal on both kits; at VDD max sg13g2 +43..+147 ppm, sky130 tt/ss +218..+429 ppm (the
    tt 20 C reading, 32825.3 Hz, is 67 ppm from the 220 us run's settled 32827.5 Hz; the wide
    plan's 32816.1 was 347 ppm off) and ff -1629/-1716 ppm (the wide plan's unsettled half).
    Currents at nominal VDD (whole output periods: the wide windows held an odd number of half
    periods, the output's 50 fF drawn in every second one) move by -3.4..+1.9 %.  Rows: f_pvt
    0.409 -> 0.411 % (sky130), 0.388 -> 0.389 % (sg13g2); i_ratio 1.220 -> 1.237, 1.643 -> 1.640;
    i_total at the trim point 112.2 -> 113.2 nA, 143.3 -> 144.0 nA; every pass and the listed
    i_typ misses as before.  The datasheets are still the make sim runs of 2026-12-17 (wide
    plan); the short form's next run moves them the same way.
  - *The Monte Carlo short forms* (tests/test_mc.py, `own_build`) compile into build/test_mc
    (the same sizing and netlists) and run in the kit-free process, so that sky130's ~10 minutes
    of Monte Carlo chain run beside its benches instead of after them.
  - Measured after it (clean clones, `taskset -c 0,1 bash .ci/run`): f726663 (three processes
    and the plans) 11:17-11:57, 75.5 CPU-min, make test 39.6 min, .ci/run 40.0 min; 8bae5cc (and
    the Monte Carlo move) 12:01-12:33, 61.6 CPU-min, make test 31.2 min, .ci/run 31.7 min, the
    other cores idle.  The host ran faster in the second: the 30 decks neither change touched
    took 0.80x the CPU of the first run's, 0.78x of the 05:14 run's and 0.58x of the 06:11 run's.
    Scaled by those (an estimate, not a run), 8bae5cc takes about 40 min at the 05:14 speed and
    about 54 at the 06:11 one, within the brief's 60 at every speed seen here, with 10 % margin at
    the slowest.
  - Next, not done: a budget counted in work (above); the Monte Carlo's transients on fewer
    samples and one retention round of the store's CI pattern (above), both of which would
    measure less than today's CI form; sg13g2's top-level and store decks (about 16 CPU-min at
    the 11:17 speed, PSP through OSDI: ~12 ms of device evaluation per Newton iteration of the
    4 x 16 top-level deck, 8389 equations).

