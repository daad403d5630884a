"""The whole library placed as a placer would, for one DRC run: each cell alone, in a
3 x 3 abutment array with itself (rows N / FS / N sharing rails), and in one row with the
kit's cells. Built by code from the cells' PCell sources; the kit's cells are read from
$PDK_ROOT and placed, never copied into our sources."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from mcml import kit, template as T
from mcml.cells import CELLS, CellEntry, new_layout

from cases.template_rows import place_row

KIT_ROW = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_fill_1")
GAP = 5.0         # um between the blocks of one cell and between cells
ARRAY = 3         # copies per row and rows


def library_layout(entries: list[CellEntry] | None = None) -> tuple[db.Layout, db.Cell, dict]:
    """Returns (layout, top, where): where[cell] = origin (dbu) of its lone instance."""
    entries = list(entries or CELLS)
    layout = new_layout()
    layout.read(str(kit.stdcell("gds", "sg13g2_stdcell.gds")))
    kits = [layout.cell(n) for n in KIT_ROW]
    top = layout.create_cell("views_library")
    where = {}
    y_row = 0
    for e in entries:
        cell = e.load_builder()(layout, e.name)
        # rows are placed by place_row() at multiples of ROW_HEIGHT; offset by whole
        # row pairs so N / FS stays as a real placement
        sub = layout.create_cell(f"band_{e.name}")
        x = 0
        place_row(sub, [cell], 0, x)
        where[e.name] = (x, y_row)
        x += cell.bbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary"))).width() + T.um(GAP)
        for row in range(ARRAY):
            end = place_row(sub, [cell] * ARRAY, row, x)
        x = end + T.um(GAP)
        mixed = [kits[0], cell, kits[1], cell, kits[2], cell, kits[0]]
        place_row(sub, mixed, 0, x)
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans(0, y_row)))
        # next band: ARRAY rows used, one row pair of gap, keep an even row count
        y_row += T.um(T.ROW_HEIGHT) * (ARRAY + 3)
    used = {top.cell_index()} | set(top.called_cells())
    for ci in [c.cell_index() for c in layout.each_cell() if c.cell_index() not in used]:
        layout.delete_cell(ci)
    return layout, top, where


def marker_cells(lyrdb: Path, where: dict) -> list[str]:
    """'rule: cell at (x, y)' for each DRC marker, by the band of rows it lies in."""
    import klayout.rdb as rdb
    report = rdb.ReportDatabase("")
    report.load(str(lyrdb))
    bands = sorted((y * T.DBU, name) for name, (_, y) in where.items())
    out = []
    for item in report.each_item():
        rule = report.category_by_id(item.category_id()).name()
        for value in item.each_value():
            shape = value.box() if value.is_box() else value.polygon() if value.is_polygon() \
                else value.edge_pair() if value.is_edge_pair() else None
            if shape is None:
                continue
            c = shape.bbox().center()
            # a band starts half a rail below its origin
            names = [n for y0, n in bands if y0 - T.RAIL_WIDTH <= c.y]
            out.append(f"{rule}: {names[-1] if names else '?'} at ({c.x:.3f}, {c.y:.3f})")
    return out


def spacing_cut(layout: db.Layout, top: db.Cell, where: dict, cell: str) -> None:
    """Damage: a Metal1 bar M1_b minus one grid step beyond the VSS rail end of the lone
    instance of `cell` (a pure Metal1 spacing violation, nothing else touched)."""
    x0, y0 = where[cell]
    c = layout.cell(cell)
    right = x0 + c.bbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary"))).right
    gap = T.um(kit.rule("M1_b") - 0.005)
    half = T.um(T.RAIL_WIDTH / 2)
    top.shapes(layout.layer(*kit.layer("Metal1"))).insert(
        db.Box(right + gap, y0 - half, right + gap + T.um(0.5), y0 + half))


def write(layout: db.Layout, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
