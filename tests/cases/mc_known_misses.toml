# Known misses of the Monte Carlo and planted-fault tests (tests/test_mc.py), per kit, each
# with its engineering reason.  A listed miss stays visible (make mc / make faults exit
# non-zero and the datasheet says so); a listed miss that now passes fails the test, so the
# list cannot go stale.  Written from the runs of 2026-12-16 (issue 3).

[sky130.mc]
# checks of the 30-sample Monte Carlo that fail on some sample
offset = """Comparator input offset sigma ~14 mV (pMOS pair 0.42 x 1.57 um, Pelgrom ~7 mV per device):
about 30 % of samples exceed 10 % of V_REF, and a constant offset against the PTAT V_REF drifts
by (V_os / V_REF) x 6.5 % over 20-42 C, past the 0.74 % budget.  Fix: a larger input pair."""

[sg13g2.mc]
offset = """Comparator offset sigma 5.6 mV (30 fixed-seed samples); 4 of 30 exceed the drift budget
(|d(V_os/V_REF)| x T'/T_half <= 0.48 % over 20-42 C: the design's systematic drift already takes
0.27 %).  Fix: a larger input pair, or less systematic TC."""
calibration = """Calibrated error -2.4 % on the sample of the CI run: the two-point trim misses on SG13G2
even without mismatch (spec/known_misses.toml f_trim, f_pvt: the period is not a straight line in
N, and the line sensitivity is -14.7 %/V)."""
