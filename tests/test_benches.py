"""The schematic benches, short form (tt, ss, ff), and the spec check on what they measured.

This is the CI run of every bench: it simulates, then holds every figure against the frozen
table.  Every row must carry a measured value.  A row that misses its limit fails this test
unless spec/unmet.toml holds its figure row (kit, osc, schematic, row) with the reason (the miss
stays visible in the check, the datasheet and `make check`, which exits non-zero); a listed row
that now passes fails the test too, so the list cannot go stale (cotile/unmet.reconcile)."""
import pytest

from cotile import characterise, check, unmet


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_short_form_benches_against_the_spec(kit):
    res = characterise.run(kit, full=False, extras=False)
    misses, text = check.check(kit)
    print(text)
    assert res["nominal"]["ok"]
    failed = set(check.failed_rows(text))
    unmeasured = [l for l in text.splitlines() if l.startswith("| ") and "| - " in l and "FAIL" in l]
    assert not unmeasured, f"rows without a measurement:\n" + "\n".join(unmeasured)
    verdicts = {(r["id"], None): r["id"] not in failed for r in check.load_spec()}
    problems = unmet.reconcile(kit, "osc", "schematic", verdicts)
    assert not problems, "\n".join(problems) + "\n" + text
