"""Liberty view of the store (views/store_<kit>_<corner>.lib, cotile/views/liberty.py): every
committed library is read by OpenSTA and is self-consistent; the sky130
tt corner is re-characterised in ngspice and every number of the committed library must be
the measured one (the libraries are written from measurements, never typed)."""
import subprocess
from pathlib import Path

import pytest

from cotile.views import liberty

ROOT = Path(__file__).resolve().parents[1]
LIBS = sorted((ROOT / "views").glob("store_*_*.lib"))


def test_liberty_views_exist_for_sky130():
    names = {p.name for p in LIBS}
    assert {"store_sky130_tt.lib", "store_sky130_ss.lib", "store_sky130_ff.lib"} <= names, names


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.name)
def test_opensta_reads_the_library(lib, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs \"cells [llength [get_lib_cells */store_16x16]]\"\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "Error" not in out and "cells 1" in out, out


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.name)
def test_library_numbers_are_consistent(lib):
    text = lib.read_text()
    v = liberty.parse_lib(text)
    import re
    parts = [float(x) for x in re.findall(r"related_pg_pin : \w+; value : ([-\d.eE+]+);", text)]
    assert v["cell_leakage_power"] == pytest.approx(sum(parts), abs=2e-4)
    assert v["cell_leakage_power"] > 0
    # a flip-flop's setup and hold windows overlap at most up to the capture aperture:
    # setup + hold >= 0 for each data edge; clock-to-out positive and below a period
    assert v["setup_rising.rise_constraint"] + v["hold_rising.rise_constraint"] >= 0
    assert v["setup_rising.fall_constraint"] + v["hold_rising.fall_constraint"] >= 0
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert 0 < v[f"rising_edge.{k}"] < liberty.PERIOD * 1e9, k
    assert 0 < v["cap_sdin"] < v["cap_sclk"]          # sclk reaches 16 flip-flops, sdin one


def test_committed_tt_library_holds_the_measured_numbers():
    """Re-characterised on every CI run: 5.3 CPU-min (sky130 tt, one serial-interface deck of
    285 CPU-s and the leakage decks; measured 2026-12-17)."""
    from cotile.kits import get_kit
    kit = get_kit("sky130")
    r = liberty.characterise("sky130", ("tt",))["tt"]
    fresh = liberty.parse_lib(liberty.write_lib(kit, r))
    committed = liberty.parse_lib((ROOT / "views" / "store_sky130_tt.lib").read_text())
    assert fresh.keys() == committed.keys()
    for k in fresh:
        # ngspice is deterministic: the same deck gives the same numbers to the printed digit
        # (a constraint is a point of the 20 ps grid); leakage to 1 %
        tol = dict(abs=2e-3) if "constraint" in k or k.startswith("rising_edge") else dict(rel=0.01)
        assert committed[k] == pytest.approx(fresh[k], **tol), (k, committed[k], fresh[k])
