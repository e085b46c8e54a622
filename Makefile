# Cotile: the always-on timing corner.  Every target takes KIT=sky130|sg13g2.
#   make                 main job for both kits: compile, simulate, check, datasheet
#   make test            the test suite (what CI runs)
#   make check KIT=...   schematic benches + spec check for one kit (short form: tt, ss, ff)
#   make check-full KIT=...  every corner and the full PVT grid
#   make unmet           the one list of what is not met or not built (spec/unmet.toml)
#   make release         refuses (exit 1, one line per row) while that list blocks a release
KIT ?= sky130
KITS := sky130 sg13g2
# an unknown kit stops every target before anything runs (one line, nothing built is touched)
ifeq ($(filter $(KIT),$(KITS)),)
$(error unknown kit '$(KIT)': use KIT=sky130 or KIT=sg13g2)
endif
PY := .venv/bin/python
PY_ANY := $(if $(wildcard $(PY)),$(PY),python3)
RUN := PYTHONPATH=$(CURDIR) $(PY) -m cotile
PYM := PYTHONPATH=$(CURDIR) $(PY) -m
SIGNOFF := PYTHONPATH=$(CURDIR) $(PY) -m cotile.signoff

.PHONY: all setup compile hand sim check check-full datasheet test clean unmet release \
        drc lvs pex layout-faults views postlayout mc mc-long faults store store-long store-layout store-lib store-lef top

# The main job, both kits: compile, schematic benches + spec check + datasheet, the store, the
# Monte Carlo, (SKY130) layout sign-off, then the top-level bench (store -> ladder -> frequency,
# on the extracted views where they exist).  Every step runs; the exit is non-zero if any missed.
all: setup
	@rc=0; for k in $(KITS); do \
	  $(RUN) all --kit $$k || rc=1; \
	  $(RUN).store --kit $$k || rc=1; \
	  $(PYM) cotile.mc --kit $$k || rc=1; \
	done; \
	$(SIGNOFF) all --kit sky130 || rc=1; \
	for k in $(KITS); do $(RUN).top --kit $$k || rc=1; done; \
	exit $$rc

setup: .venv/.done

.venv/.done: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice not found: install ngspice (apt-get install ngspice)"; exit 1; }
	python3 -m venv .venv
	$(PY) -m pip install -q -r requirements.txt
	touch $@

compile: setup
	$(RUN) compile --kit $(KIT)

hand: setup
	$(RUN) hand --kit $(KIT)

sim: setup
	$(RUN) sim --kit $(KIT)

check: setup
	$(RUN) sim --kit $(KIT)
	$(RUN) check --kit $(KIT)

check-full: setup
	$(RUN) sim --kit $(KIT) --full
	$(RUN) check --kit $(KIT)

datasheet: setup
	$(RUN) datasheet --kit $(KIT)

# The suite as two pytest processes side by side (sg13g2's tests in one, the rest in the other),
# then one CPU ledger held against the README's budget (tests/run.py); pytest arguments pass
# through, e.g. make test ARGS="-x"
test: setup
	PYTHONPATH=$(CURDIR) $(PY) tests/run.py $(ARGS)

# The one list of unmet figures and unbuilt parts (issue 11): every figure that misses its limit
# and every part of the brief not yet built, with its best figure, date, command and attempts.
# make unmet prints it (exit 0); make release exits 1 with one line per row that blocks, and 0
# only when every row left is marked out of reach with its analysis and three recorded attempts.
# Standard library only (tomllib): no setup needed.
unmet:
	@PYTHONPATH=$(CURDIR) $(PY_ANY) -m cotile.unmet table

release:
	@PYTHONPATH=$(CURDIR) $(PY_ANY) -m cotile.unmet release

# Layout sign-off (issue 4): each exits non-zero on any DRC error, LVS mismatch or property error.
drc: compile
	$(SIGNOFF) drc --kit $(KIT)

lvs: compile
	$(SIGNOFF) lvs --kit $(KIT)

pex: compile
	$(SIGNOFF) pex --kit $(KIT)

layout-faults: compile
	$(SIGNOFF) faults --kit $(KIT)

views: compile
	$(SIGNOFF) views --kit $(KIT)

# post-layout benches on the extracted oscillator (long: ~1 h on 2 cores): two-point
# calibration rerun at tt, ss, ff, trimmed frequency and current against the frozen table
postlayout: setup
	$(SIGNOFF) postlayout --kit $(KIT)

# Monte Carlo (issue 3): 30 fixed-seed samples (offset, ladder monotonicity, calibrability,
# calibrated error); non-zero exit if any sample fails.  mc-long: 500 samples (DC parts), the
# calibration transients on the first 50.  Report: datasheets/$(KIT)/mc.md, mc_long.md.
# DRAW=device: the process drawn per device (the kit's sections as ngspice runs them), the stress
# form beside the per-die draw of spec/conditions.toml [mc] draws (docs/decisions.md 18)
mc: setup
	PYTHONPATH=$(CURDIR) $(PY) -m cotile.mc --kit $(KIT) $(if $(DRAW),--draw $(DRAW))

mc-long: setup
	PYTHONPATH=$(CURDIR) $(PY) -m cotile.mc --kit $(KIT) --long $(if $(DRAW),--draw $(DRAW))

# Planted faults (circuit: cotile/faults.py registry; store; top; layout), each a patch
# (cotile/fault_patches.py, cotile/signoff/faults.py) applied to a copy in a scratch build;
# non-zero exit unless every one is caught.
faults: setup
	@rc=0; $(PYM) cotile.faults --kit $(KIT) || rc=1; \
	$(RUN).store --kit $(KIT) --faults || rc=1; \
	$(RUN).top --kit $(KIT) --faults || rc=1; \
	if [ "$(KIT)" = sky130 ]; then $(SIGNOFF) faults --kit $(KIT) || rc=1; \
	  $(SIGNOFF).store --kit $(KIT) --faults || rc=1; \
	else echo "layout faults: not yet laid out for $(KIT)"; fi; exit $$rc

# The 8T trim store (issue 5): short-form benches + spec check (trimmed 4 x 8 pattern array)
# and, on sky130, the layout sign-off without transients (about 2 min);
# and the long form (full 16 x 16 pattern array at tt and the worst-DRV corner, all leakage
# corners and temperatures, 30 Monte Carlo samples, cell sizing sweep).  Non-zero exit on any miss.
store: setup
	@rc=0; $(RUN).store --kit $(KIT) || rc=1; \
	if [ "$(KIT)" = sky130 ]; then $(SIGNOFF).store --kit $(KIT) --no-pattern || rc=1; \
	else echo "store layout: not yet laid out for $(KIT)"; fi; exit $$rc

store-long: setup
	$(RUN).store --kit $(KIT) --size --long

# Liberty view of the store (issue 5 item 6): serial-interface timing, pin capacitance and
# leakage from our own ngspice characterisation at the points of spec/conditions.toml
# [liberty] (tt 27 C nominal, ss -15 C VDD min, ff 55 C VDD max); writes
# views/store_<kit>_<corner>.lib (sky130 96 CPU-minutes on 2026-12-17), then runs the
# independent check on them and keeps its readings for make test (tests/cases/liberty_check/)
store-lib: setup
	$(RUN).views.liberty --kit $(KIT)
	$(RUN).views.liberty_check --kit $(KIT) --write

# The store's layout sign-off (SKY130): cell, 4 x 8 and 16 x 16 array and store (with the
# periphery) through Magic drc(full), the kit's KLayout deck and netgen LVS; extraction with
# parasitic C and the pattern test rerun on the extracted 4 x 8 store.  Non-zero on any miss;
# KIT=sg13g2 is refused with one line (not laid out).
store-layout: setup
	$(SIGNOFF).store --kit $(KIT)

# The top-level bench (brief, first acceptance item; issue 5 item 5): the calibrated code of
# each corner shifted into the 16 x 16 store, written, read into the output latches, checked
# at dout and at the ladder's switch gates, then the oscillator on the latched code against
# f_trim, at tt, ss, ff; sky130 also on the extracted views (PEX oscillator + extracted store).
# Planted fault: two trim-bus wires crossed.  Results: datasheets/$(KIT)/top.md.  Long:
# see docs/top.md for the CPU cost.  Non-zero exit on any miss (rows of spec/unmet.toml included).
top: setup
	$(RUN).top --kit $(KIT)

# LEF of the laid-out 16 x 16 store (size, pins, obstructions) through the oscillator's LEF
# writer: views/store_<kit>.lef (sky130; about 10 CPU-s, drawing included)
store-lef: setup
	$(SIGNOFF).store --kit $(KIT) --lef

clean:
	rm -rf build
