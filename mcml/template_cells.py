"""Template-only cells: tap-free fillers that carry the frame and nothing else.

No mcml_tap_* cell: draw_frame() puts a substrate tap and an NWell tap in every slice,
so any of our cells (fillers included) already ties its wells, and a row needs no tap
cell. The fillers keep the VBN/VBP tracks so a bias line runs through a gap unbroken.
"""
from __future__ import annotations

import klayout.db as db

from . import template

FILLER_SLICES = (1, 2, 4)


def filler_name(slices: int) -> str:
    return f"mcml_fill_{slices}"


def build_filler(layout: db.Layout, name: str) -> db.Cell:
    slices = int(name.rsplit("_", 1)[1])
    cell = layout.create_cell(name)
    template.draw_frame(layout, cell, slices)
    return cell
