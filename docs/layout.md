# Layout (issue 4): SKY130

What is drawn, how it is signed off, what was measured, and what is not done.  Generated files
(GDS, extraction, reports) go to `build/sky130/` and are never committed.

## Commands

```
make drc KIT=sky130            # draw rref and osc; Magic drc(full) + KLayout sky130A_mr.drc; layout rule script
make lvs KIT=sky130            # draw; Magic extraction (extract do local); netgen with the kit setup
make pex KIT=sky130            # draw, LVS, parasitic-C extraction; post-layout R_REF(N) DC check on rref
make layout-faults KIT=sky130  # the planted layout faults, each in build/sky130/faults/<fault>/
make views KIT=sky130          # LEF and behavioural Verilog of osc (the Verilog must compile in iverilog)
make postlayout KIT=sky130     # LONG (about 1 h on 2 cores): calibration rerun on the extracted oscillator
python -m cotile.signoff all --kit sky130   # drc + rules + lvs + pex + views in one run (about 1 min)
```

Every target exits non-zero on a DRC error (either deck), an LVS mismatch, a property error,
a pin error, a layout-rule violation, a fault not caught, or (postlayout) a spec miss.
`KIT=sg13g2` prints "not yet laid out for sg13g2" and exits 2.  All need
`make compile KIT=sky130` first: the layout is drawn from `build/sky130/netlist/osc.sp`, the
signed-off unit-by-unit view, so it can only follow the schematic.  The script each tool runs
is written beside its output, readable and re-runnable (`magic_*.tcl`, `klayout_drc.sh`,
`netgen_lvs.tcl` under `build/sky130/signoff/`).

## Code

| where | what |
|---|---|
| `cotile/kits/sky130.py`, section `Layout` (`KIT.layout`) | every GDS layer/datatype and rule value, rule names from `sky130A.tech` / `sky130A_mr.drc` as comments; the kit's sign-off files and KLayout deck switches |
| `cotile/layout/` | gdstk drawers: `geom` (canvas on the 5 nm grid), `devices` (cut arrays, via stacks meeting minimum area, guard ring, nfet/pfet with fingers, dummies and body ring, res_xhigh_po / res_high_po strips at the kit's fixed widths, cap_mim_m3_1), `route` (wires, left-edge track assignment), `tiler` |
| `cotile/blocks/rref_layout.py` | the resistor array: R_REF units interdigitated, optional serpentine resistors at the row ends, dummies, guard ring, bus; alone it is the signed-off `rref` with its switches and code inverters |
| `cotile/blocks/osc_layout.py` | the whole oscillator: the array (R_REF + R_PTAT) and every other device in tiers |
| `cotile/blocks/osc_views.py` | LEF from the GDS; behavioural Verilog |
| `cotile/signoff/` | runners: `magic` (drc, extract, pex), `klayout` (kit deck), `netgen` (LVS verdict), `rules` (layout rule script), `faults`, `postlayout` (R_REF(N) DC), `postlayout_osc` (calibration on the extracted oscillator), `flow` (CLI) |
| `tests/test_layout.py`, `tests/cases/osc_tb.v` | drawers, extracted sizes of every drawn device, DRC/LVS/rules of rref and osc, LVS failing on a size mismatch and on the damages of case c-lvs-damage (W or L x 1.015 fails, x 1.005 passes, swapped ports in `.subckt rref`, `ota`, `osc` fail), the planted faults, LEF, the Verilog model simulated in iverilog (about 1 min) |

## Decisions

- **Resistor strips.**  xhigh_po (URPM 79/20) and high_po (RPM 86/20): POLYRES 66/13 over
  poly with PSDM and NPC, heads of 2.08 um poly with one 0.19 x 2.0 licon (licon.1b/1c), li,
  mcons, met1.  Only the kit's widths extract (0.35/0.69/1.41/2.85/5.73; the drawer refuses
  others).  Extracted length = POLYRES length (a test checks 0.71 and 5 um).  URPM/RPM are one
  band per row (rpm.1a width 1.27; rpm.2 spacing 0.84 would fail between strips at 1.68 um
  pitch), and the array is drawn flat: Magic's GDS input combines layers per cell, so an
  implant in a parent cell would not make a resistor.
- **The unit** is one column: the xhigh_po strip above the high_po strip (URPM and RPM bands
  0.84 um apart), met1 joins the mid node; terminal a on the xhigh head, b on the high_po head.
- **Interdigitation**: unit k of a segment with n units goes to the ideal position
  (k + 1/2)/n of the array; slots fill column by column over two rows.  Every segment's
  centroid is within 10 % of the array centre (test).  Each link is a routed net: one met3
  track per net in a bus between the rows; nets with disjoint spans share a track (left-edge).
- **R_PTAT** (4 pairs of xhigh 11.86 um + high_po 1259 um) lives in the same array, one
  serpentine of 17 columns per pair at the row ends (17 x 0.70 um and 17 x 74.06 um strips,
  head to head on met1); netgen merges series strips (`l add`), within its 1 % tolerance.
  Physically each strip brings its own heads: that is in the extracted view.
- **Dummies**: one dummy unit at both ends of every row, every node (a, mid, b) on the guard
  ring's met1 (vss).  The extraction sees them, so the LVS reference is `osc.sp` unchanged
  plus one line per dummy strip, all nodes on vss, inside `rref`
  (`build/sky130/layout/<block>_schematic.spice`).
- **Guard ring**: closed P+ tap ring (tap, licons, li, mcons, met1) around both rows and the
  bus; it is the block's vss.  The bus leaves it on met3.
- **Comparator cell** (osc, tier 0; `cotile/blocks/cmp_layout.py`): the OTA and the starved
  inverter chain in one compact tier, because the chain runs on 7.5-30 nA and every fF on its
  nodes costs C dV / I of t_delay twice per half period.  One pMOS row (mirrored: gate heads
  down, towards the bus; one N+ ring and n-well around the row) over one nMOS row (heads up;
  one P+ ring); a local bus of met3 tracks at 0.7 um holding only the cell's nets; columns in
  signal order (OTA, then one column per stage, the stage's pMOS and nMOS starting at the same
  x); devices of equal kind, W and L sharing a node on one diffusion (input pair over the
  mirror load, common tail / common source; the second-stage load's two fingers with their
  common drain in the middle), each gate its own head contact (`dv.mos(split_gates=True)`).
  The tracks are ordered by which row their slow nets' pins are in (short lanes), slow nets
  keep an empty track each side, and the two cells that cross_n drives (inverter, NAND) sit
  at the cell's right end, so cross_n never leaves the tier.
- **Risers** are ordered so that the bias lines, V_REF and V_CAP are separated from the nets
  that switch every half period by the vss and vdd risers (the met4 risers run ~100 um side by
  side, several fF between neighbours).
- **Other devices** (osc): every MOS with its own body ring (P+ for nMOS; N+ for pMOS, one
  n-well per run of pMOS), m > 1 drawn as m devices (netgen merges them).  Tiers of two rows
  around a met3 bus: pMOS and standard cells above (pins drop on met2), nMOS and the MIM below
  (pins rise on met4), so lanes of the two rows never meet; nets in more than one bus get one
  met4 riser in a channel beside the array.  A block's pMOS and nMOS share tiers (PTAT; the
  OTA with the starved inverters and the logic; the ladder switches).  Standard cells by
  reference: pins from the kit LEF (li1 or met1), landing pads kept m1.2 from the cell's own
  met1, lanes 0.42 apart, found by a small search; tap cells beside each cell.
- **Standard cells by reference**: the build GDS carries the kit's cell geometry read from
  `$PDK_ROOT` at stream-out; the repository holds none.  netgen compares them against the
  kit's standard-cell SPICE (no black box of our own cells).
- **LVS verdict**: pass only on "Circuits match uniquely" with no "Property errors" and no pin
  mismatch; a test doubles the switch W in the reference and checks the verdict fails.
- **Magic order**: extraction in its own session before any DRC style (`drc style drc(full)`
  before `extract all` dropped the xhigh resistor on this machine); no `gds flatglob`.
- **KLayout deck**: `sky130A_mr.drc` with feol, beol, offgrid and floating-metal on (seal
  ring off); it has no density group; density/fill belong to the finished tile.

## Measured (this machine)

Each figure names its run.  "Today's layout" is the one drawn from the netlist at this commit
(`make compile KIT=sky130`; `make sim`, `make drc` and `make postlayout` draw the same one):
tests/test_layout.py holds the osc line below, and the size on datasheets/sky130/postlayout.md,
to the layout drawn from today's netlist.  Figures of an earlier layout say so, with their date.

- **osc**: 297.8 x 191.7 um = 57088 um^2 = **0.0571 mm^2**, 4.9 % below the limit of 0.06 mm^2
  (today's layout: `make postlayout KIT=sky130` and `python -m cotile.signoff all --kit sky130`,
  2026-12-17; the spec check's area row reads the same figure, build/sky130/layout/osc.json); five
  device tiers; the resistor array with its ring is 148.6 x 191.7 um.  rref alone: 169.4 x 190.3 um
  (0.0322 mm^2).  Earlier layouts, not today's: the first floor plan, 0.050 mm^2 (2026-12-16); the
  compact comparator cell, 274.8 x 200.7 um = 0.0551 mm^2 (2026-12-16: the cell's two rows are as
  tall as their largest device, the 9.07 um wide last-stage limits).  Today's is larger: the
  0.84 x 20 um pMOS unit of docs/decisions.md 18 raises every device tier.
- DRC: Magic drc(full) 0 errors and KLayout 0 errors, on rref and on osc.  LVS: match, no
  property errors, on both.  Layout rules: clean on both (today's layout, `python -m cotile.signoff
  all --kit sky130`, 2026-12-17, 52 CPU-s).
- PEX (C only; today's layout, `make postlayout KIT=sky130`, 2026-12-17): osc 3564 parasitic
  capacitors, 2783 fF in all; 89.7 fF on vcap, 54.2 fF on vref (the earlier layout of 2026-12-16:
  3766, 2.9 pF, 95 and 80 fF).
- **Comparator chain, extracted C per net** (`make pex` prints it; build/sky130/signoff/pex/osc/chain_caps.md):

  | net | first floor plan (fF, 2026-12-16) | comparator cell, earlier layout (fF, 2026-12-16) | today's layout (fF, 2026-12-17) | where it came from (first floor plan) |
  |---|---|---|---|---|
  | Xota_x1 (OTA mirror node) | 17.6 | 11.4 | 11.4 | met4 lanes 4.8 fF (three lower-row pins rising ~20 um each through a 35-net bus), poly of the two L = 10 mirror gates ~4 fF (stays) |
  | Xota_x2 (OTA first-stage output) | 15.5 | 5.5 | 5.5 | met4 lanes 5.8 fF, met3 track 2 fF |
  | cmp (OTA output) | 21.5 | 9.2 | 11.6 | met2 lanes 4.3 fF (four pMOS pins), 59 um of met3 track 5.3 fF, met4 2.6 fF (today: the OTA's tail and second-stage load are 20 um long, docs/decisions.md 18) |
  | st0 | 30.8 | 8.9 | 8.9 | 141 um of met3: the chain split over two tiers, a riser between; 5.5 fF coupling to vcap |
  | st1 | 14.0 | 8.4 | 8.4 | met4 / met2 lanes 4.7 fF |
  | st2 | 20.9 | 11.5 | 11.5 | met2 lanes 3.9 fF, met4 3.4 fF |
  | cross_n | 18.6 | 12.6 | 12.6 | riser to the logic tier (44.8 fF and 5 fF onto nbias before its cells joined the cell) |

  What is left: the lanes across the cell's own bus (19 track slots at 0.7 um, 13 um: every
  node with pins in both rows crosses it once, 1-2.5 fF), the via stacks of lower-row pins,
  the 0.6-0.8 fF couplings between neighbouring chain tracks, and the device-level poly and
  contacts.  The hand design now budgets 13 fF per slow node (design.C_WIRE_LAYOUT, not used
  for sizing; the limit is row chain_wiring of spec/signoff.toml since issue 11); `make pex`
  (flow.chain_wiring_check) and tests/test_layout.py hold the layout to it.
- rref post-layout R_REF(N), tt 27 C (today's layout, `python -m cotile.signoff all --kit
  sky130`, 2026-12-17): extracted/schematic = +0.000 % at every measured code (the xhigh strip is
  drawn 0.71 um); monotonic over the measured codes, smallest step 127 -> 128 = 19.96 kOhm.
- **Extracted oscillator** (today's layout: `make postlayout KIT=sky130`, finished 2026-12-17
  19:57 UTC, exit 0; 37 C, 1.8 V, two-point calibration at codes 64 and 192 rerun on the
  extracted view, then the trimmed code, then the schematic view at the same codes: 15
  transients, 118 CPU-min in all, 8-11 CPU-min each on the extracted view, 5-6 on the schematic;
  2 h 55 min on a shared machine):

  | corner | T(64) us | T(192) us | t_delay us (64 / 192) | N interpolated | code | f (kHz) | error | I_DD (nA) | verdict |
  |---|---|---|---|---|---|---|---|---|---|
  | tt | 34.095 | 49.292 | 5.32 / 5.27 | 33.9 | 34 | 32.707 | -0.19 % | 142.0 | PASS |
  | ss | 33.110 | 47.838 | 5.18 / 5.13 | 41.5 | 41 | 32.796 | +0.09 % | 141.8 | PASS |
  | ff | 35.093 | 50.791 | 5.43 / 5.39 | 26.7 | 27 | 32.671 | -0.30 % (-0.2974) | 149.9 (149.86) | PASS, at the edge of both limits |

  The ff figures in brackets are the same run's waveforms re-read with the run's own measurement
  (postlayout_osc._period_current) to more digits: ff meets f_trim by 0.003 % of its 0.3 % and
  i_total by 0.14 nA of its 150 nA, margins below the difference between benches (issue 33's own
  bench, output edges and whole periods, read ff at code 27 as -0.33 % and 149.96 nA).  The same
  run puts the signed-off schematic (osc.sp) through the same bench at the same codes
  (datasheets/sky130/postlayout.md has the whole table, thesis table 3.2 style): at tt, code 64,
  schematic / extracted f = 36.004 / 29.330 kHz, T' = 10.78 / 11.73 us (+8.8 %: V_CAP's extracted
  C), t_delay = 3.10 / 5.32 us, I_DD = 113.3 / 136.5 nA; ss and ff alike (T' +7.9-8.8 %,
  t_delay +2.1-2.2 us, I_DD +16-26 nA); the schematic's calibrated codes 88.4 / 97.0 / 80.1
  (tt / ss / ff) agree with datasheets/sky130/datasheet.md.  The codes land at 27-41, below the
  lower calibration code: the straight line through T(64) and T(192) is extrapolated 23-37 codes
  and rounded (ff: 0.3 code up, about -0.12 % at 0.40 % of the period per code; the rest, about
  -0.18 %, the extrapolation).  At its trimmed code the extracted view draws 30-39 nA more than
  the schematic at its own (111.1-112.2 nA, datasheet.md): by estimate (no split-supply run on
  the extracted view yet) mostly the starved chain's crowbar: stage k+1 conducts up to its limit
  (6 times stage k's) while stage k charges its output, so every fF on st0..st2 lengthens a
  crowbar at six times the current that charges it; C V f of the added wiring is about 7 nA.
  Periods and currents are taken from the discharge edges (whole half periods, as the schematic
  benches): on the schematic view at ss, code 64, the output once toggled twice at the fourth
  crossing (53.4 us, start-up; a run of 2026-12-16), which biased an output-edge mean by 7 %.

  Earlier layouts (not today's): the first floor plan (2026-12-16) ran the extracted view at
  T(64) = 41.2 us, t_delay 8.5-8.9 us, and the code fell out of range at every corner; the
  compact comparator cell at 274.8 x 200.7 um (`make postlayout`, 2026-12-16) landed at codes
  29 / 36 / 23 (tt / ss / ff) with tt -0.09 % 142.9 nA, ss -0.03 % 142.1 nA, ff -0.38 % 152.7 nA
  (ff missed both limits; t_delay 5.5-5.8 us).
- Planted faults: short across ladder bit 3 (LVS mismatch), guard ring removed (rule script),
  poly bar 0.10 um from a gate head (poly.2 in both decks), MSB unit at half length
  (extracted R_REF(N) not monotonic): 4/4 caught, in CI (tests/test_layout.py, on the layout it
  draws from the hand design's netlist; passed 2026-12-17).
- Views: LEF (size 297.815 x 191.690 um, 12 pins on met3, obstructions; today's layout,
  `python -m cotile.signoff all --kit sky130`, 2026-12-17); Verilog compiles and, simulated in
  iverilog, runs at 1/T(64) and 1/T(192) of the datasheet's calibration and stops low.

## Not done yet

- **Post-layout margins at ff**: today's layout meets f_trim and i_total at ff by 0.003 % and
  0.14 nA (above), less than the spread between two benches; the brief's 100 nA at tt is missed
  (142.0 nA, spec/unmet.toml sky130_osc_ext_i_typ).  Remedies, in order: (1) size C_ramp with the
  post-layout t_delay (use design.C_WIRE_LAYOUT in the sizing, not only in the prediction):
  C_ramp about 15 % smaller puts the extracted view's code near 80, inside the calibration
  codes (64, 192), where the two-point line interpolates instead of extrapolating; the
  schematic's code moves from 88 to about 135 (an estimate made on the earlier layout,
  2026-12-16, not redone; a hand-design decision for the lead: it changes every schematic
  figure); (2) cut the starved inverters' output C further, which cuts the
  crowbar current six-fold: a standard-cell-like stage (pMOS over nMOS, drains joined by met1,
  no bus between them) instead of the cell's shared bus (1-2.5 fF of lanes per node), vdd/vss
  straps from the source columns to the row rings (two tracks fewer); (3) a smaller ratio
  between starved stages (hand design).
- The jitter on the extracted view and the
  post-layout Monte Carlo are not run in CI (postlayout is the long form).
- The fourth fault (MSB unit at half length) is caught on its monotonicity half only: the
  layout drawn from a copy of the netlist patched by `fault_patches.MSB_UNIT_HALF` (`Xb7u0` as
  `ladder_unit_half`, both strips at half the printed length), extracted with parasitic C,
  gives R(128) - R(127) = -20.0 kOhm (extracted view not monotonic).  Its calibrated-error
  half needs the oscillator transients (make postlayout).  Magic also flags the faulty
  0.355 um xhigh strip (uhrpoly width rule).
- MOS dummies (`dummies=` in the drawer) tie the dummy gate to the outer source column; they
  are not used in the product and their LVS treatment is not settled.
