"""The frozen limits, read from spec/*.toml: one reader for the checks that are not the
oscillator's table (cotile/check.py reads spec/oscillator.toml itself).

A file's `[[row]]`s each hold one limit: id, item, brief (the brief's words; "" where the brief
gives no figure), unit, reason, and the limit either on the row itself (the same on every kit)
or in a per-kit table (`sky130 = { max = ... }`) where the kits differ.  Kinds:
  min, max        figure >= min, figure <= max
  abs_max         |figure| <= abs_max (both signs)
  value           the figure is this value (a frozen design figure, spec/store.toml v_ret)
  max_fraction, min_fraction_vdd   spec/store.toml: a fraction of the oscillator's current or
                  of the supply (cotile/store.py limit_of)
  derived = kind  the code computes the limit (e.g. from the hand predictions); the row names
                  the kind and holds the formula's constants (spec/mc.toml)
An integer limit is a count (bits, errors, steps); a float limit is a measured figure.
tests/test_gates.py builds, from every row, a figure just inside and one just past each limit
and feeds both through the check the flow uses.

No import from cotile here: the hand analysis reads its sizing targets through this module.
"""
from __future__ import annotations

import math
import tomllib
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC_DIR = ROOT / "spec"
KINDS = ("min", "max", "abs_max", "value", "max_fraction", "min_fraction_vdd")


@lru_cache(maxsize=None)
def _load(name: str) -> dict:
    path = SPEC_DIR / f"{name}.toml"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return tomllib.loads(path.read_text())


def rows(name: str) -> list[dict]:
    """The rows of spec/<name>.toml (copies: a caller cannot change the frozen table)."""
    return [dict(r) for r in _load(name).get("row", [])]


def row(name: str, rid: str) -> dict:
    for r in _load(name).get("row", []):
        if r["id"] == rid:
            return dict(r)
    raise KeyError(f"spec/{name}.toml has no row {rid!r}")


def limit(name: str, rid: str, kit: str | None = None) -> dict:
    """The row's limit kinds -> values on `kit` (its per-kit table if it has one)."""
    r = row(name, rid)
    if kit is not None and isinstance(r.get(kit), dict):
        return dict(r[kit])
    return {k: r[k] for k in KINDS if k in r}


def value(name: str, rid: str, kind: str, kit: str | None = None):
    lim = limit(name, rid, kit)
    if kind not in lim:
        raise KeyError(f"spec/{name}.toml row {rid!r} has no {kind} limit" + (f" on {kit}" if kit else ""))
    return lim[kind]


def finite(x) -> bool:
    """A figure a bench measured: a finite int or float.  None, NaN, +-inf, a bool or a string
    is a figure that was not measured (a run that said nothing, an empty window, a sign error)."""
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def meets(x, lo=None, hi=None, abs_max=None) -> bool:
    """x >= lo, x <= hi and |x| <= abs_max, for the bounds given; a figure that is not finite()
    never meets a limit, whichever side the limit is on (-inf below a maximum is no pass)."""
    if not finite(x):
        return False
    return ((lo is None or x >= lo) and (hi is None or x <= hi)
            and (abs_max is None or abs(x) <= abs_max))
