"""The student's starting point for lab 2, as handed out: the PCell with the NMOS half,
the frame and the pins drawn, the resistor loads and their wiring left as exercises.

It is built by code from the stage generator the reference is drawn with, so the skeleton can
never drift from the reference it is graded against. What it leaves undone must fail the
grade at LVS (no loads), with every level after it 'not run'."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from mcml.cells import load_cell
from mcml.stage import finish
from mcml.stage.nmos import draw_nmos_half

CELL = "mcml_buf_rppd_1"


def draw(layout: db.Layout, cell: db.Cell):
    sz = load_cell(CELL).sizes()
    pins, risers, pin_y = draw_nmos_half(layout, cell, sz)
    # EXERCISE 1: R_D from the swing (eq. 1), its length from labs/lab2/res_fit.yaml (eq. 14):
    #             sz["res"] holds what the reference draws; work it out yourself first.
    # EXERCISE 2: draw R1 (Z_N to VDD) and R2 (VDD to Z_P) with mcml.devices.resistor.draw_res
    #             in the NWell band, and wire their heads to the drains and to the VDD rail.
    finish(layout, cell, pins)
    return sz


def build(layout: db.Layout, name: str = CELL) -> db.Cell:
    cell = layout.create_cell(name)
    draw(layout, cell)
    return cell


def write(out: Path) -> Path:
    from mcml.cells import new_layout
    layout = new_layout()
    build(layout)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out
