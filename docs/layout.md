# Layout (issue 4): SKY130

What is drawn, how it is signed off, and what is not done yet.  Generated files (GDS,
extraction, reports) go to `build/sky130/` and are never committed.

## Commands

```
make drc KIT=sky130            # draw rref, Magic drc(full) + KLayout sky130A_mr.drc, layout rule script
make lvs KIT=sky130            # draw, Magic extraction (extract do local), netgen with the kit setup
make pex KIT=sky130            # LVS, then parasitic-C extraction and the post-layout R_REF(N) check
make layout-faults KIT=sky130  # the planted layout faults, each in build/sky130/faults/<fault>/
python -m cotile.signoff all --kit sky130   # everything above in one run (about 30 s)
```

Every target exits non-zero on a DRC error (either deck), an LVS mismatch, a property error,
a pin error, a layout-rule violation, or a fault that is not caught.  `KIT=sg13g2` prints
"not yet laid out for sg13g2" and exits 2.  All need `make compile KIT=sky130` first (the
layout is drawn from `build/sky130/netlist/osc.sp`, the signed-off unit-by-unit view).
The scripts each tool runs are written beside its output, readable and re-runnable:
`build/sky130/signoff/{drc,lvs,pex}/magic_*.tcl`, `klayout_drc.sh`, `netgen_lvs.tcl`.

## Code

| where | what |
|---|---|
| `cotile/kits/sky130.py`, section `Layout` (`KIT.layout`) | every GDS layer/datatype and every rule value, rule names from `sky130A.tech` / `sky130A_mr.drc` as comments; the kit's sign-off files |
| `cotile/layout/` | gdstk drawers: `geom` (canvas on the 5 nm grid), `devices` (cut arrays, via stacks that meet minimum area, guard ring, nfet/pfet with fingers, dummies and body ring, res_xhigh_po / res_high_po strips at the kit's fixed widths, cap_mim_m3_1), `route` (wires, left-edge track assignment), `tiler` |
| `cotile/blocks/rref_layout.py` | the reference resistor, drawn from the netlist text itself |
| `cotile/signoff/` | runners: `magic` (drc, extract, pex), `klayout` (kit deck), `netgen` (LVS verdict), `rules` (layout rule script), `faults`, `postlayout` (R_REF(N) on the PEX view), `flow` (CLI) |
| `tests/test_layout.py` | drawer tests, extracted sizes of every drawn device, rref DRC/LVS/rules, LVS failing on a size mismatch, the planted faults (about 40 s) |

## Decisions

- **Resistor strips.**  xhigh_po (URPM 79/20) and high_po (RPM 86/20): POLYRES 66/13 over
  poly with PSDM and NPC, heads 2.08 um of poly with one 0.19 x 2.0 licon each (licon.1b/1c),
  li, mcons, met1.  Only the kit's widths extract (0.35/0.69/1.41/2.85/5.73; the drawer
  refuses others).  Extracted length = POLYRES length (checked by a test at 0.71 and 5 um).
  URPM/RPM are one band per row (rpm.1a width 1.27, rpm.2 spacing 0.84 between strips at
  1.68 um pitch would fail otherwise), and the array is drawn flat: Magic's GDS input
  combines layers per cell, so an implant in a parent cell would not make a resistor.
- **The unit**: one column, the xhigh_po strip above the high_po strip (URPM and RPM bands
  0.84 um apart), met1 joins the unit's mid node; terminal a on the xhigh head, b on the
  high_po head, as `ladder_unit`.
- **Interdigitation**: unit k of a segment with n units goes to the ideal position
  (k + 1/2)/n of the array; slots fill column by column over two rows.  Every segment's
  centroid is within 10 % of the array centre (test).  Series units of one segment are
  therefore spread, so each link is a routed net: one met3 track per net in a bus between
  the rows, nets with disjoint spans share a track (left-edge: 20 tracks for 120 nets).
- **Dummies**: one dummy unit at both ends of every row, every node (a, mid, b) on the
  guard ring's met1 (vss).  The extraction sees them, so the LVS reference is `osc.sp`'s
  `ladder_unit` and `rref` unchanged plus one line per dummy strip with all nodes on vss
  (`build/sky130/layout/rref_schematic.spice`).  To move the dummies into the netlist
  itself, the lead can add them to `rref.sp.j2`; the layout reads them from there.
- **Guard ring**: closed P+ tap ring (tap, licons, li, mcons, met1) around both rows and the
  bus; it is the vss of the block.  The bus leaves it on met3 over the ring.
- **Switches and code inverters**: 16 nfet_01v8 (W 1, L 0.5) each in its own P+ ring, and 8
  `sky130_fd_sc_hd__inv_1` with `tapvpwrvgnd_1` cells, instantiated by reference: the build
  GDS carries the kit's cell geometry read from `$PDK_ROOT` at stream-out; the repository
  holds no cell.  netgen compares them against the kit's standard-cell SPICE.
- **LVS verdict**: pass only on "Circuits match uniquely" with no "Property errors", no pin
  mismatch; a test doubles the switch W in the reference and checks the verdict fails.
- **Magic order**: extraction runs in its own session before any DRC style (a `drc style
  drc(full)` before `extract all` dropped the xhigh resistor on this machine); no
  `gds flatglob`.  `gds readonly true` keeps the GDS as read.
- **KLayout deck**: `sky130A_mr.drc` with feol, beol and offgrid on (floating-metal and seal
  ring off); it has no density group, density/fill belong to the finished tile.

## Measured (this machine, `python -m cotile.signoff all --kit sky130`)

- rref: 169.4 x 190.3 um = 32230 um^2 (0.032 mm^2) bounding box; the resistor array with its
  ring is 90 x 190 um (0.017 mm^2); the switch/inverter strip to its right uses 5 um of height,
  so most of that box is free for the rest of the oscillator.
- DRC: Magic drc(full) 0 errors, KLayout 0 errors.  LVS: match, no property errors.
  Layout rules: clean.
- PEX: 2318 parasitic capacitors, 1.29 pF in all, 38.6 fF on vref (C only: the longest met3
  track is tens of ohms beside 80 kOhm units).
- Post-layout R_REF(N), tt 27 C: extracted/schematic = +0.018 % at every code (the xhigh
  strip is drawn 0.71 um: the design's 0.708 um is off the 5 nm grid); monotonic over the
  measured codes, smallest step 127 -> 128 = 19.96 kOhm.
- Planted faults: short across ladder bit 3 (LVS mismatch), guard ring removed (rule script),
  poly bar 0.10 um from a gate head (poly.2 in both decks): 3/3 caught.

## Not done yet

- The rest of the oscillator (PTAT, OTA, MIM capacitor, discharge switch, starved
  inverters, logic) is not laid out; the drawers for it exist (MOS, MIM, rings).
- Post-layout benches of the oscillator (frequency, current, jitter at tt and the two
  extreme corners, the schematic-vs-extracted table, the two-point calibration on the
  extracted view) are not written; `make pex` checks R_REF(N) only.
- The fourth fault (MSB unit at half length) has a hook only:
  `cotile.signoff.faults.make_half_unit_layout` draws and extracts the faulty layout from a
  netlist rendered with the netlister's `msb_unit_half` fault; the bench that must catch it
  is part of the post-layout benches.
- LEF and behavioural Verilog of the block are not written.
- MOS dummies (`dummies=` in the drawer) tie the dummy gate to the outer source column; they
  are not used in the product and their LVS treatment is not settled.
