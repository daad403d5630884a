"""Shared drawing helpers for the device generators.

Devices are drawn into a `Drawing` (layer name -> list of um boxes) in the device's own
coordinates, then emitted into a cell with an optional transformation. Ports are
returned as um boxes (db.DBox) in the same coordinates, so callers can wire to them.
"""
from __future__ import annotations

import math
from collections import defaultdict

import klayout.db as db

from .. import kit
from .. import template as T


def r(name: str) -> float:
    """Rule value in um by rule-manual name (the kit's techParams)."""
    return kit.rule(name)


def grid() -> float:
    return r("grid")


def snap_up(x: float) -> float:
    g = grid()
    return round(math.ceil(round(x / g, 6)) * g, 6)


def snap(x: float) -> float:
    g = grid()
    return round(round(x / g) * g, 6)


def on_grid(x: float) -> bool:
    return abs(x / grid() - round(x / grid())) < 1e-6


class Drawing:
    """Boxes per kit layer name, in um."""

    def __init__(self) -> None:
        self.boxes: dict[str, list[db.DBox]] = defaultdict(list)

    def add(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> db.DBox:
        b = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.boxes[layer].append(b)
        return b

    def add_box(self, layer: str, b: db.DBox) -> db.DBox:
        self.boxes[layer].append(b.dup())
        return b

    def bbox(self, *layers: str) -> db.DBox:
        out = db.DBox()
        for name in layers or self.boxes.keys():
            for b in self.boxes.get(name, []):
                out += b
        return out

    def emit(self, layout: db.Layout, cell: db.Cell, trans: db.DCplxTrans | None = None) -> None:
        t = trans or db.DCplxTrans()
        for name, boxes in self.boxes.items():
            shapes = cell.shapes(layout.layer(*kit.layer(name)))
            region = db.Region()
            for b in boxes:
                region.insert((t * b).to_itype(layout.dbu))
            # merged per layer: one polygon per connected area, as drawn by hand
            shapes.insert(region.merged())


def contact_positions(lo: float, hi: float) -> list[float]:
    """Lower coordinates of as many Cnt_a contacts at Cnt_b spacing as fit in [lo, hi], centred."""
    c, s = r("Cnt_a"), r("Cnt_b")
    n = max(1, int(math.floor((hi - lo + s) / (c + s) + 1e-9)))
    start = snap((lo + hi) / 2 - (n * c + (n - 1) * s) / 2)
    return [round(start + i * (c + s), 6) for i in range(n)]


def grow_to_area(b: db.DBox, area: float, direction: str) -> db.DBox:
    """Stretch a box in one direction ('up', 'down', 'left', 'right', 'x') until area >= area."""
    if b.area() >= area - 1e-9:
        return b
    if direction in ("up", "down"):
        extra = snap_up(area / b.width() - b.height())
        return db.DBox(b.left, b.bottom - (extra if direction == "down" else 0),
                       b.right, b.top + (extra if direction == "up" else 0))
    if direction == "x":
        extra = snap_up((area / b.height() - b.width()) / 2)
        return db.DBox(b.left - extra, b.bottom, b.right + extra, b.top)
    extra = snap_up(area / b.height() - b.width())
    return db.DBox(b.left - (extra if direction == "left" else 0), b.bottom,
                   b.right + (extra if direction == "right" else 0), b.top)


def draw_tap(d: Drawing, x0: float, yc: float, kind: str) -> db.DBox:
    """A one-contact tap with its lower-left Activ corner at x0, centred on yc.

    kind 'sub': p+ substrate tap (Activ + pSD + Cont + Metal1), outside any NWell.
    kind 'well': n+ NWell tap (Activ + Cont + Metal1, no pSD); the caller's NWell covers it.
    Returns the Metal1 box (the port). pSD (kind 'sub') reaches pSD_c beyond the Activ."""
    c, enc = r("Cnt_a"), r("Cnt_c")
    # Activ square large enough for the contact and for the minimum Activ area
    side = snap_up(max(c + 2 * enc, math.sqrt(r("Act_d")), math.sqrt(r("M1_d"))))
    a = d.add("Activ", x0, yc - side / 2, x0 + side, yc + side / 2)
    cx, cy = snap(a.center().x - c / 2), snap(a.center().y - c / 2)
    d.add("Cont", cx, cy, cx + c, cy + c)
    if kind == "sub":
        e = r("pSD_c")
        d.add("pSD", a.left - e, a.bottom - e, a.right + e, a.top + e)
    return d.add("Metal1", a.left, a.bottom, a.right, a.top)


def tap_side() -> float:
    return snap_up(max(r("Cnt_a") + 2 * r("Cnt_c"), math.sqrt(r("Act_d")), math.sqrt(r("M1_d"))))


def label_port(layout: db.Layout, cell: db.Cell, name: str, b: db.DBox) -> None:
    """Pin shape (Metal1.pin, for Magic) and text (Metal1.text, for KLayout LVS) on a port."""
    from ..template import label
    label(cell, layout, "Metal1", name, b.to_itype(layout.dbu))


class Pen:
    """Boxes (um) onto kit layers of one cell, and Via1 stacks with their enclosures."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout, self.cell = layout, cell

    def box(self, layer: str, x0, y0, x1, y1) -> db.Box:
        b = T.box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layout.layer(*kit.layer(layer))).insert(b)
        return b

    def via1(self, xc: float, yc: float, m1_along_y: bool = True) -> None:
        """Via1 with Metal1 (V1.c/V1.c1) and Metal2 (Mn.c) enclosure around it."""
        a, e, e1, m2e = kit.rule("V1_a"), kit.rule("V1_c"), kit.rule("V1_c1"), kit.rule("Mn_c1")
        h = a / 2
        self.box("Via1", xc - h, yc - h, xc + h, yc + h)
        ex, ey = (e, e1) if m1_along_y else (e1, e)
        self.box("Metal1", xc - h - ex, yc - h - ey, xc + h + ex, yc + h + ey)
        self.box("Metal2", xc - h - m2e, yc - h - kit.rule("Mn_c"), xc + h + m2e,
                 yc + h + kit.rule("Mn_c"))

    def rise_to_via(self, col, y: float) -> float:
        """A contact column's Metal1 carried up to y and a Via1 there; returns the via's x."""
        self.box("Metal1", col.left, col.bottom, col.right, y)
        xc = col.center().x
        self.via1(xc, y)
        return xc
