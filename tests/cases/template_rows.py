"""Rows of template cells as a placer makes them, and damaged copies, built by code.

Rows alternate N / FS and share rails; the kit's cells are read from $PDK_ROOT and
placed as instances into a GDS under build/, never copied into our sources.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from mcml import kit, template as T
from mcml.cells import new_layout
from mcml.template_cells import build_filler, filler_name

ROW_FILLERS = (1, 2, 4, 1, 4, 2, 1)          # mixed widths, abutting
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_fill_1")
KIT_GAP = 5.0                                # um between our rows and the kit-mixed rows


def _fillers(layout: db.Layout) -> dict[int, db.Cell]:
    return {n: build_filler(layout, filler_name(n)) for n in sorted(set(ROW_FILLERS))}


def _row_trans(row: int, x: int) -> db.Trans:
    """Row `row` at N (even) or FS (odd: mirrored, sharing the rail below)."""
    if row % 2:
        return db.Trans(db.Trans.M0, x, T.um((row + 1) * T.ROW_HEIGHT))
    return db.Trans(db.Trans.R0, x, T.um(row * T.ROW_HEIGHT))


def place_row(top: db.Cell, cells: list[db.Cell], row: int, x0: int = 0) -> int:
    x = x0
    for c in cells:
        top.insert(db.CellInstArray(c.cell_index(), _row_trans(row, x)))
        x += c.bbox_per_layer(top.layout().layer(*kit.layer("prBoundary.boundary"))).width()
    return x


def rows_layout(with_kit: bool = True) -> tuple[db.Layout, db.Cell]:
    """Three rows (N, FS, N) of abutting fillers; beside them, if with_kit, three more
    rows where our fillers alternate with the kit's cells."""
    layout = new_layout()
    fill = _fillers(layout)
    top = layout.create_cell("template_rows")
    ours = [fill[n] for n in ROW_FILLERS]
    width = 0
    for row in range(3):
        width = place_row(top, ours, row)
    if with_kit:
        layout.read(str(kit.stdcell("gds", "sg13g2_stdcell.gds")))
        kits = [layout.cell(name) for name in KIT_CELLS]
        mixed = [c for pair in zip(kits, ours) for c in pair] + [kits[0]]
        for row in range(3):
            place_row(top, mixed, row, width + T.um(KIT_GAP))
    # Drop the kit library's unused cells so the GDS holds only what is placed.
    used = {top.cell_index()} | set(top.called_cells())
    for ci in [c.cell_index() for c in layout.each_cell() if c.cell_index() not in used]:
        layout.delete_cell(ci)
    return layout, top


def metal1_spacing_cut(layout: db.Layout, top: db.Cell) -> None:
    """Damage: a Metal1 bar M1_b minus one grid step above the first VSS rail."""
    gap = kit.rule("M1_b") - 0.005
    y0 = T.VSS_RAIL_Y + T.RAIL_WIDTH / 2 + gap
    top.shapes(layout.layer(*kit.layer("Metal1"))).insert(T.box(0.48, y0, 1.44, y0 + 0.3))


def write(layout: db.Layout, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
