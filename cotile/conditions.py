"""The conditions the benches run, read from spec/conditions.toml (issue 11 item 5).

Corners, temperatures, supplies, seeds, sample counts, codes and the device corners of each
view live there, each with its reason; every bench reads them here, at the moment it plans its
runs, so nothing is typed twice (tests/test_conditions.py renders the decks and holds them
against the file).  This module imports nothing of cotile: the kit modules read their supply
here.
"""
from __future__ import annotations

import tomllib
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATH = ROOT / "spec" / "conditions.toml"
SUPPLY_NAMES = ("nom", "min", "max")


class ConditionsError(KeyError):
    """A bench asked for a condition, form or supply name that spec/conditions.toml lacks."""

    def __str__(self):
        return str(self.args[0]) if self.args else "spec/conditions.toml"


def _is_temp_key(key: str) -> bool:
    return key in ("temp", "temps") or key.endswith("_temp") or key.endswith("_temps")


def _floats(node, key: str = ""):
    """Temperatures as floats (37 and 37.0 would render different decks and run names);
    "worst" (the store's worst-DRV point) stays a name."""
    if isinstance(node, dict):
        return {k: _floats(v, k) for k, v in node.items()}
    if isinstance(node, list):
        return [_floats(v, key) for v in node]
    if _is_temp_key(key) and isinstance(node, (int, float)) and not isinstance(node, bool):
        return float(node)
    return node


@lru_cache(maxsize=None)
def _read(path: Path) -> dict:
    return _floats(tomllib.loads(path.read_text()))


def load() -> dict:
    """The whole file, parsed once (a test replaces this function to alter one value)."""
    return _read(PATH)


def section(name: str) -> dict:
    spec = load()
    if name not in spec:
        raise ConditionsError(f"spec/conditions.toml has no [{name}]")
    return spec[name]


def form(bench: str, name: str) -> dict:
    """[<bench>.forms.<name>]: the corners, counts and points of one form of a bench."""
    forms = section(bench).get("forms", {})
    if name not in forms:
        raise ConditionsError(f"spec/conditions.toml: {bench} has no form {name!r} (forms: {', '.join(forms)})")
    return forms[name]


def supply(kit_name: str) -> dict:
    """nom, min, max (V) of a kit: min, max = nom x (1 -+ tolerance), to 0.1 mV."""
    s = section("supply")
    if kit_name not in s["nominal"]:
        raise ConditionsError(f"spec/conditions.toml [supply] has no nominal for kit {kit_name!r}")
    nom, tol = float(s["nominal"][kit_name]), float(s["tolerance"])
    return dict(nom=nom, min=round(nom * (1 - tol), 4), max=round(nom * (1 + tol), 4))


def volts(kit_name: str, name: str) -> float:
    """A supply named in spec/conditions.toml ("nom", "min", "max") in volts for this kit."""
    if name not in SUPPLY_NAMES:
        raise ConditionsError(f"supply {name!r}: use one of {', '.join(SUPPLY_NAMES)}")
    return supply(kit_name)[name]


def per_kit(value, kit_name: str):
    """A value written either once or per kit ({sky130 = .., sg13g2 = ..})."""
    if isinstance(value, dict):
        if kit_name not in value:
            raise ConditionsError(f"spec/conditions.toml: no value for kit {kit_name!r} in {value}")
        return value[kit_name]
    return value
