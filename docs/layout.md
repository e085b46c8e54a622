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
| `tests/test_layout.py`, `tests/cases/osc_tb.v` | drawers, extracted sizes of every drawn device, DRC/LVS/rules of rref and osc, LVS failing on a size mismatch, the planted faults, LEF, the Verilog model simulated in iverilog (about 1 min) |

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

## Measured (this machine, `python -m cotile.signoff all --kit sky130`)

- **osc**: 262.9 x 191.7 um = 50394 um^2 = **0.050 mm^2** (limit 0.06 mm^2); the resistor array
  with its ring is 148.6 x 191.7 um.  rref alone: 169.4 x 190.3 um (0.032 mm^2).
- DRC: Magic drc(full) 0 errors and KLayout 0 errors, on rref and on osc.  LVS: match, no
  property errors, on both.  Layout rules: clean on both.
- PEX (C only): osc 3469 parasitic capacitors, 2.7 pF in all; 94 fF on vcap, 77 fF on vref.
- rref post-layout R_REF(N), tt 27 C: extracted/schematic = +0.018 % at every code (the xhigh
  strip is drawn 0.71 um: the design's 0.708 um is off the 5 nm grid); monotonic over the
  measured codes, smallest step 127 -> 128 = 19.96 kOhm.
- **Extracted oscillator** (`make postlayout`, 37 C, 1.8 V, two-point calibration rerun on the
  extracted view; schematic figures from the committed datasheet's calibration table):

  | corner | T(64) us extracted | T(64) us schematic | T(192) us extracted | T(192) us schematic | t_delay us extracted (schematic tt 2.25) | N interpolated | verdict |
  |---|---|---|---|---|---|---|---|
  | tt | 41.156 | 25.795 | 56.105 | 40.011 | 8.7 | -27.1 | FAIL: code out of range |
  | ss | 39.934 | 24.997 | 54.430 | 38.776 | 8.5 | -19.1 | FAIL: code out of range |
  | ff | 42.336 | 26.625 | 57.784 | 41.307 | 8.9 | -33.9 | FAIL: code out of range |

  At the nearest code (0, the fastest) the extracted view runs at 29.342 kHz at tt (-10.46 %,
  155.7 nA), 30.230 kHz at ss (-7.74 %, 155.7 nA), 28.564 kHz at ff (-12.83 %, 164.3 nA):
  the f_trim (0.3 %) and i_total (150 nA) rows both fail at all three corners
  (`make postlayout` exits non-zero; the table is written to build/sky130/signoff/postlayout.md).
  The ramp (T') moves little (+8 % C on vcap); t_delay grows from 2.25 us to 8.5-8.9 us, so
  32.768 kHz is out of the ladder's reach at every corner: the oscillator does not meet its
  frequency after extraction.  Supply current 129-150 nA (schematic about 109 nA at tt),
  within the 150 nA limit only just.  Cause: the comparator chain runs on 7.5-30 nA and its
  nodes carry 13-31 fF of wiring (OTA internal 16-17 fF, OTA output 22 fF, starved-inverter
  outputs 13-31 fF) against the 2 fF per node (C_WIRE) of the hand design.  An earlier
  placement (tiers filled pMOS and nMOS independently, 35-60 fF per node) ran at half the
  schematic frequency at code 107 (16.43 kHz against 32.71 kHz).  This is the thesis's
  lesson (22-36 % of the frequency lost to parasitics) in a stronger form.
- Planted faults: short across ladder bit 3 (LVS mismatch), guard ring removed (rule script),
  poly bar 0.10 um from a gate head (poly.2 in both decks), MSB unit at half length
  (extracted R_REF(N) not monotonic): 4/4 caught, in CI.
- Views: LEF (size, 12 pins on met3, obstructions); Verilog compiles and, simulated in
  iverilog, runs at 1/T(64) and 1/T(192) of the datasheet's calibration and stops low.

## Not done yet

- **Post-layout frequency**: the comparator chain is too slow with layout parasitics (above).
  Remedies, in order: a compact comparator cell with local met1/li wiring instead of bus
  tracks (the device-level stubs and tracks add tens of fF); shields on vss beside vcap and
  vref (today only empty neighbouring tracks); a hand design that allows ~30 fF per node.
- The schematic-vs-extracted table at three corners, the jitter on the extracted view and the
  post-layout Monte Carlo are not run in CI (postlayout is the long form).
- The fourth fault (MSB unit at half length) is caught on its monotonicity half only: the
  layout drawn from the netlist with `Xb7u0` as `ladder_unit_half`, extracted with parasitic C,
  gives R(128) - R(127) = -20.0 kOhm (extracted view not monotonic).  Its calibrated-error
  half needs the oscillator transients (make postlayout).  Magic also flags the faulty
  0.355 um xhigh strip (uhrpoly width rule).
- MOS dummies (`dummies=` in the drawer) tie the dummy gate to the outer source column; they
  are not used in the product and their LVS treatment is not settled.
