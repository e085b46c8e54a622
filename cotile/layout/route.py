"""Simple routing helpers: Manhattan wires of a layer's width, and left-edge channel
track assignment (each net one horizontal track; nets whose x spans do not overlap
share a track)."""
from __future__ import annotations

from .geom import Canvas


def width_of(lay, layer: str) -> float:
    return {"li": lay.li_width, "met1": lay.m1_width, "met2": lay.m2_width,
            "met3": lay.m3_width, "met4": lay.m4_width}[layer]


def hwire(cv: Canvas, layer: str, x0: float, x1: float, y: float, w: float | None = None):
    """Horizontal wire centred on y from x0 to x1 (ends extended by half the width)."""
    w = w or width_of(cv.lay, layer)
    x0, x1 = sorted((x0, x1))
    return cv.rect(layer, x0 - w / 2, y - w / 2, x1 + w / 2, y + w / 2)


def vwire(cv: Canvas, layer: str, x: float, y0: float, y1: float, w: float | None = None):
    """Vertical wire centred on x from y0 to y1 (ends extended by half the width)."""
    w = w or width_of(cv.lay, layer)
    y0, y1 = sorted((y0, y1))
    return cv.rect(layer, x - w / 2, y0 - w / 2, x + w / 2, y1 + w / 2)


def left_edge(spans: dict) -> dict:
    """spans: net -> (x_min, x_max).  Returns net -> track index (0 = first track), the
    classic left-edge channel assignment: sort by left end, give each net the lowest
    track whose last span ends before it starts (a gap of `gap` is added by the caller
    through the spans it passes)."""
    tracks_end: list[float] = []
    out = {}
    for net, (a, b) in sorted(spans.items(), key=lambda kv: (kv[1][0], kv[1][1], kv[0])):
        for i, end in enumerate(tracks_end):
            if end < a:
                tracks_end[i] = b
                out[net] = i
                break
        else:
            tracks_end.append(b)
            out[net] = len(tracks_end) - 1
    return out
