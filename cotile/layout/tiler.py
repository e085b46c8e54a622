"""The tiler: place one cell (or a list of cells) on a grid of rows and columns."""
from __future__ import annotations

from .geom import Canvas


def tile(cv: Canvas, cells, columns: int, pitch_x: float, pitch_y: float, x0: float = 0.0, y0: float = 0.0,
         mirror_rows: bool = False):
    """Place `cells` (a list; one entry per slot, row-major from (x0, y0)) on a grid with
    `columns` slots per row.  mirror_rows flips every odd row about its own axis.
    Returns [(cell, x, y, row, col)]."""
    placed = []
    for i, c in enumerate(cells):
        r, k = divmod(i, columns)
        x = x0 + k * pitch_x
        y = y0 + r * pitch_y
        mirror = mirror_rows and r % 2 == 1
        if c is not None:
            cv.place(c, x, y + (pitch_y if mirror else 0.0), mirror_x=mirror)
        placed.append((c, x, y, r, k))
    return placed
