"""The lab 2 reference and damaged copies of it, built by code from the good cell."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from mcml import kit, template as T
from mcml.cells import write_cell

CELL = "mcml_buf_rppd_1"
LAB = Path(__file__).resolve().parents[2] / "cells" / CELL


def good(out: Path, name: str = CELL) -> Path:
    return write_cell(CELL, out, top=name)


def without_vdd_strap(src: Path, out: Path) -> Path:
    """The Metal1 that joins the resistors' inner heads to the VDD rail cut just below the
    rail: both loads float at their VDD end."""
    layout = db.Layout()
    layout.read(str(src))
    cell = layout.top_cell()
    m1 = layout.layer(*kit.layer("Metal1"))
    y = T.VDD_RAIL_Y - T.RAIL_WIDTH / 2
    cut = db.Region(T.box(0, y - 0.25, 1e3, y - 0.05))
    kept = db.Region(cell.shapes(m1)) - cut
    cell.shapes(m1).clear()
    cell.shapes(m1).insert(kept)
    layout.write(str(out))
    return out


def cdl_with_wrong_resistor(out: Path, factor: float = 1.2) -> Path:
    """The CDL with both resistors 20 % longer than drawn."""
    text = (LAB / f"{CELL}.cdl").read_text()
    text = re.sub(r"(R\d .* l=)([\d.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.3f}u",
                  text)
    out.write_text(text)
    return out


def study_cdl_with_a_missing_tail_half():
    """A study cell's netlist function that drops the last tail half: the drawn cell no
    longer matches it, as a cell with a broken tail would not match the true netlist."""
    from mcml.stage.buffer import buffer_cdl

    def cdl(name, sz):
        lines = buffer_cdl(name, sz).splitlines()
        tails = [l for l in lines if " S VBN VSS VSS " in l]
        return "\n".join(l for l in lines if l != tails[-1]) + "\n"
    return cdl
