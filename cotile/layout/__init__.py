"""Layout drawers in gdstk: small composable functions (contacts, vias, MOS, poly resistors,
MIM capacitor, guard rings, wires, a tiler).  Every layer and rule comes from the kit's
layout section (`kit.layout`, e.g. cotile/kits/sky130.py `Layout`); nothing here names a
layer number.  Units: um, snapped to the kit grid."""
from .geom import Canvas, snap
from . import devices, route, tiler

__all__ = ["Canvas", "snap", "devices", "route", "tiler"]
