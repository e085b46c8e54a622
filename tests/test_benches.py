"""The schematic benches, short form (tt, ss, ff), and the spec check on what they measured.

This is the CI run of every bench: it simulates, then holds every figure against the frozen
table.  It fails if any row misses."""
import shutil

import pytest

from cotile import characterise, check

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_short_form_benches_meet_the_spec(kit):
    res = characterise.run(kit, full=False)
    misses, text = check.check(kit)
    print(text)
    assert res["nominal"]["ok"]
    assert misses == 0, text
