"""The drawing canvas: a gdstk cell plus the kit's layout facts, rectangles on the grid."""
from __future__ import annotations

import math

import gdstk


def snap(x: float, grid: float = 0.005) -> float:
    """Round to the manufacturing grid (x.1b)."""
    return round(round(x / grid) * grid, 6)


def snap_out(x0, y0, x1, y1, grid=0.005):
    """A box grown outwards to the grid (an enclosure never shrinks below its rule)."""
    return (math.floor(x0 / grid + 1e-6) * grid, math.floor(y0 / grid + 1e-6) * grid,
            math.ceil(x1 / grid - 1e-6) * grid, math.ceil(y1 / grid - 1e-6) * grid)


class Canvas:
    """A cell being drawn.  `lay` is the kit's layout facts (kit.layout)."""

    def __init__(self, lay, name: str, lib: gdstk.Library | None = None):
        self.lay = lay
        self.cell = gdstk.Cell(name)
        self.name = name
        self.lib = lib
        self.ports: dict[str, list] = {}     # port name -> [(layer name, box)]

    # ---- shapes ---------------------------------------------------------
    def rect(self, layer: str, x0, y0, x1, y1):
        g = self.lay.grid
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        x0, y0, x1, y1 = snap_out(x0, y0, x1, y1, g)
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"{self.name}: empty {layer} box")
        l, d = self.lay.layer(layer)
        r = gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d)
        self.cell.add(r)
        return (x0, y0, x1, y1)

    def rect_c(self, layer: str, cx, cy, w, h):
        """Box of size w x h centred on (cx, cy)."""
        return self.rect(layer, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    def label(self, layer: str, text: str, x: float, y: float, pin_box=None):
        """A text label on the layer (and a pin shape when pin_box is given)."""
        l, _ = self.lay.label_layer(layer)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=l, texttype=self.lay.label_datatype))
        if pin_box is not None:
            pl, pd = self.lay.pin_layer(layer)
            x0, y0, x1, y1 = pin_box
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=pl, datatype=pd))

    def port(self, name: str, layer: str, box):
        self.ports.setdefault(name, []).append((layer, box))

    def place(self, other: "Canvas | gdstk.Cell", x=0.0, y=0.0, mirror_x=False, rotation=0.0):
        """Instance another cell at (x, y); returns the reference."""
        cell = other.cell if isinstance(other, Canvas) else other
        ref = gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror_x)
        self.cell.add(ref)
        return ref

    def bbox(self):
        bb = self.cell.bounding_box()
        if bb is None:
            return (0, 0, 0, 0)
        (x0, y0), (x1, y1) = bb
        return (x0, y0, x1, y1)
