"""Damaged copies of a good template cell, each built by code from the good one."""
from __future__ import annotations

import klayout.db as db

from mcml import kit, template as T
from mcml.cells import new_layout
from mcml.template_cells import build_filler


def _layer(layout: db.Layout, name: str) -> int:
    return layout.layer(*kit.layer(name))


def good(slices: int = 2, signal_pin_y: float | None = None, shrink_w: float = 0.0,
         shrink_h: float = 0.0) -> tuple[db.Layout, db.Cell]:
    """A filler, optionally with a Metal1 signal pin 'A' centred at signal_pin_y, of the
    template's minimum size less shrink_w / shrink_h (a damaged pin when either is > 0)."""
    layout = new_layout()
    cell = build_filler(layout, f"mcml_fill_{slices}")
    if signal_pin_y is not None:
        h = T.PIN_MIN_HEIGHT - shrink_h
        pin = T.box(0.0, signal_pin_y - h / 2, T.PIN_MIN_WIDTH - shrink_w, signal_pin_y + h / 2)
        cell.shapes(_layer(layout, "Metal1")).insert(pin)
        T.label(cell, layout, "Metal1", "A", pin)
    return layout, cell


def _move_band(layout: db.Layout, cell: db.Cell, metal: str, y_from: float, y_to: float) -> None:
    """Move every shape and label of `metal` centred on y_from to y_to."""
    dy = T.um(y_to - y_from)
    for purpose in ("", ".pin", ".text"):
        shapes = cell.shapes(_layer(layout, metal + purpose))
        for s in list(shapes.each()):
            if s.bbox().center().y == T.um(y_from):
                shapes.transform(s, db.Trans(0, dy))


def vbp_on_vdd_rail(slices: int = 2):
    layout, cell = good(slices)
    _move_band(layout, cell, "Metal2", T.VBP_Y, T.VDD_RAIL_Y)
    return layout, cell


def width_off_grid(slices: int = 2, extra: float = 0.1):
    layout, cell = good(slices)
    shapes = cell.shapes(_layer(layout, "prBoundary.boundary"))
    for s in list(shapes.each()):
        b = s.box
        shapes.replace(s, db.Box(b.left, b.bottom, b.right + T.um(extra), b.top))
    return layout, cell


def rail_cut(slices: int = 2, net: str = "VSS", gap: float = 0.2):
    layout, cell = good(slices)
    y = T.VSS_RAIL_Y if net == "VSS" else T.VDD_RAIL_Y
    xc = T.cell_width(slices) / 2
    m1 = _layer(layout, "Metal1")
    cut = db.Region(cell.shapes(m1)) - db.Region(T.box(xc - gap / 2, y - 1, xc + gap / 2, y + 1))
    cell.shapes(m1).clear()
    cell.shapes(m1).insert(cut)
    return layout, cell
