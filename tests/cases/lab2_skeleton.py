"""The student's starting point for lab 2, as handed out: the PCell with the NMOS half,
the frame and the pins drawn, the resistor loads and their wiring left as exercises.

It is built by code from lab 2's PCell source (labs/lab2/pcell.py), so the skeleton can
never drift from the reference it is graded against. What it leaves undone must fail the
grade at LVS (no loads), with every level after it 'not run'."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

LAB = Path(__file__).resolve().parents[2] / "labs" / "lab2"
sys.path.insert(0, str(LAB.parents[1]))

import labs.lab2.pcell as pcell   # noqa: E402


def draw(layout: db.Layout, cell: db.Cell, i_ss: float, swing: float, nm: float,
         load: str = "rppd") -> dict:
    sz = pcell.layout_sizes(i_ss, swing, nm, load)
    pins, risers, pin_y = pcell.draw_nmos_half(layout, cell, sz)
    # EXERCISE 1: R_D from the swing (eq. 1), its length from labs/lab2/res_fit.yaml (eq. 14):
    #             sz["res"] holds what the reference draws; work it out yourself first.
    # EXERCISE 2: draw R1 (Z_N to VDD) and R2 (VDD to Z_P) with mcml.devices.resistor.draw_res
    #             in the NWell band, and wire their heads to the drains and to the VDD rail.
    pcell.finish(layout, cell, pins)
    return sz


def build(layout: db.Layout, name: str = pcell.CELL, i_ss: float = 50e-6, swing: float = 0.35,
          nm: float = 0.10, load: str = "rppd", **_ignored) -> db.Cell:
    cell = layout.create_cell(name)
    draw(layout, cell, i_ss, swing, nm, load)
    return cell


def write(out: Path) -> Path:
    from mcml.cells import new_layout
    layout = new_layout()
    build(layout)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out
