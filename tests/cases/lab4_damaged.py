"""The lab 4 delay stage and damaged copies of it, built by code from the good cell."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from mcml import kit, template as T
from mcml.cells import load_cell, new_layout, write_cell, write_gds

CELL = "mcml_dco_stage_1"


def good(out: Path, name: str = CELL) -> Path:
    return write_cell(CELL, out, top=name)


def cross_node_cut(out: Path) -> Path:
    """The stage drawn with the Metal1 run that joins the cross device's gate (gZn) to the
    Z_N drain left out (mcml/stage/dco.py cut_cross): that gate floats, template and DRC
    stay clean."""
    from mcml.stage.dco import draw_dco_stage
    cell = load_cell(CELL)
    layout = new_layout()
    top = layout.create_cell(CELL)
    draw_dco_stage(layout, top, cell.sizes(), cut_cross=True)
    return write_gds(layout, out)


def vbp_on_rail(src: Path, out: Path) -> Path:
    """The VBP track (Metal2, with its label) moved from its template y onto the VDD rail:
    the loads' gate Via1 now lands on nothing and VBP would short across abutting cells'
    rails in a row."""
    layout = db.Layout()
    layout.read(str(src))
    cell = layout.top_cell()
    m2, txt = layout.layer(*kit.layer("Metal2")), layout.layer(*kit.layer("Metal2.text"))
    pin = layout.layer(*kit.layer("Metal2.pin"))
    dy = T.um(T.VDD_RAIL_Y - T.VBP_Y)
    w = cell.bbox().width()
    track = T.box(0, T.VBP_Y - T.BIAS_WIDTH / 2, 0, T.VBP_Y + T.BIAS_WIDTH / 2)
    track = db.Box(0, track.bottom, w, track.top)
    for layer in (m2, pin):
        region = db.Region(cell.shapes(layer))
        if (region & db.Region(track)).is_empty():
            continue
        region -= db.Region(track)
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(region)
        cell.shapes(layer).insert(db.Region(track.moved(0, dy)))
    for s in list(cell.shapes(txt).each()):
        if s.is_text() and s.text.string == "VBP":
            t = s.text.dup()
            t.y += dy
            cell.shapes(txt).erase(s)
            cell.shapes(txt).insert(t)
    return write_gds(layout, out)


BLOCK = "mcml_dco4_1"


def ring_not_crossed(out: Path) -> Path:
    """The ring block with its last pair wired straight (Z_P back onto A_P): the loop no
    longer inverts; template and DRC stay clean."""
    from mcml.stage.dco_ring import draw_dco_ring
    cell = load_cell(BLOCK)
    layout = new_layout()
    top = layout.create_cell(BLOCK)
    draw_dco_ring(layout, top, cell.sizes(), CELL, crossed=False)
    return write_gds(layout, out)
