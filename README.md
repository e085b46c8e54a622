# Cotile

The always-on timing corner of an implantable or IoT chip, compiled from Python: a 32.768 kHz
resistor-referenced relaxation oscillator (PTAT bias with start-up, two-stage OTA comparator,
MIM capacitor, 31 x 80 kOhm fixed string + 8-bit N x 20 kOhm trim ladder,
T = 2 (k R C + t_delay)) for SKY130 and SG13G2, with its hand analysis, benches, frozen
specification and datasheets.  The 8T trim store, the layout sign-off and the Monte Carlo
are the open issues (run `issues`).

## Two commands

```
make          # main job, both kits: compile, simulate, spec check, datasheets
make test     # the test suite (what CI runs: unit tests + every bench in short form + spec check)
```

Both install their Python packages into `.venv` on first use (`requirements.txt`: numpy,
scipy, jinja2, gdstk, klayout, matplotlib, pytest).  One kit at a time:

```
make check KIT=sky130        # schematic benches (tt, ss, ff) + spec check; non-zero exit on any miss
make check-full KIT=sg13g2   # every corner (tt ss ff snfp fnsp) and the full PVT grid
make hand KIT=sky130         # the hand analysis: sizes and predictions
make datasheet KIT=sky130    # datasheets/sky130/datasheet.md from the last simulation
```

Expected on the machine: `ngspice` (45), `magic`, `netgen`, `klayout` (the last three for the
layout issues), and the kits in `$PDK_ROOT` (`/opt/pdk`: `sky130A`, `ihp-sg13g2`).  A missing
tool or an unknown kit stops with a one-line error naming the fix.  All Python packages the
brief names are served by PyPI; `matplotlib` (plots) and `pytest` (tests) are added.

Simulation uses every core (`COTILE_JOBS=N` to limit).  On an 8-core machine the test suite
takes about 40 minutes, nearly all of it ngspice (about 40 transients per kit).  On 2 cores it
would take well over an hour: cutting bench time is the first item of the next milestone.

## Layout of the code

| folder | what |
|---|---|
| `cotile/kits/` | one module per kit: device names, instance syntax, model sections, corners, standard cells, the model facts the hand analysis uses (each verified; `tests/test_kit_facts.py` re-checks them) |
| `cotile/analysis/` | hand analysis as pure functions, thesis equations named: PTAT (eqs. 2.10, 2.14, 2.15), OTA delay (2.24-2.26), period and trim (2.4-2.8, 5.2, 5.3), `design.py` sizes every device |
| `cotile/blocks/` | the netlister: jinja2 templates per block (`ladder_unit`, `rref`, `ptat`, `ota`, `osc`) |
| `benches/` | ngspice control scripts (jinja2): resistor TC sweep, PTAT operating point, oscillator transient, static-bias `.noise` |
| `cotile/sim/` | ngspice runner (parallel, progress), waveform measurements |
| `cotile/characterise.py` | the bench flow: nominal, two-point calibration per corner, PVT at the trimmed code, current vs T, start-up, enable, jitter |
| `cotile/check.py`, `spec/oscillator.toml` | the frozen specification and the check (brief's figure beside ours) |
| `cotile/views/` | datasheet (markdown + PNG) |
| `datasheets/<kit>/` | generated datasheets, committed |
| `docs/decisions.md` | engineering decisions (resistor TC in SKY130, corners, integration settings) |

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
- **Ramp**: I_CAP = 1 unit into a MIM capacitor, discharged by an nMOS switch.
- **Comparator**: two-stage OTA (pMOS input), then current-starved inverters whose limits grow
  2, 12, 72, 432 units (each stage crowbars at most its own limit), the last a Schmitt trigger.
- **Logic**: kit standard cells by reference: NAND for the discharge, a toggle flip-flop for the
  50 % output, a ready flip-flop (the toggle starts at the second crossing), and a clock-gating
  latch plus AND for the glitch-free enable; a buffer drives the 50 fF load.
