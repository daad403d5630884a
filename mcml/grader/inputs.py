"""Checks on a submitted GDS before any tool sees it: each failure is one clear line."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import kit, limits


class InputError(ValueError):
    """The submission cannot be graded at all (missing, not a GDS, wrong top cell...)."""


def read_submission(gds: Path, expected_top: str) -> db.Layout:
    gds = Path(gds)
    if not gds.exists():
        raise InputError(f"{gds}: no such file")
    if not gds.is_file():
        raise InputError(f"{gds}: not a file")
    size = gds.stat().st_size
    if size > limits.MAX_GDS_BYTES:
        raise InputError(f"{gds}: {size} bytes, over the limit of {limits.MAX_GDS_BYTES} "
                         f"(mcml/limits.py); refused before any tool ran")
    with open(gds, "rb") as f:
        head = f.read(4)
    # A GDSII stream starts with a HEADER record: length 6, type 0x00, datatype 0x02.
    if head != b"\x00\x06\x00\x02":
        raise InputError(f"{gds}: not a GDSII file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        first = str(err).splitlines()[0] if str(err) else "unreadable"
        raise InputError(f"{gds}: malformed GDS ({first})") from None
    tops = [c.name for c in layout.top_cells()]
    if not tops:
        raise InputError(f"{gds}: the layout has no cells")
    if len(tops) > 1:
        raise InputError(f"{gds}: several top cells ({', '.join(sorted(tops))}); "
                         f"expected only {expected_top}")
    if tops[0] != expected_top:
        raise InputError(f"{gds}: top cell is {tops[0]}, expected {expected_top}")
    top = layout.cell(expected_top)
    if top.bbox().empty():
        raise InputError(f"{gds}: top cell {expected_top} is empty")
    shapes = flat_shape_count(layout, top)
    if shapes > limits.MAX_SHAPES:
        raise InputError(f"{gds}: {shapes} shapes, over the limit of {limits.MAX_SHAPES} "
                         f"(mcml/limits.py); refused before any tool ran")
    known = set(kit.layers().values())
    unknown = sorted({(layout.get_info(li).layer, layout.get_info(li).datatype)
                      for li in layout.layer_indexes()
                      if not top.begin_shapes_rec(li).at_end()} - known)
    if unknown:
        listed = ", ".join(f"{l}/{d}" for l, d in unknown)
        raise InputError(f"{gds}: layers not in the SG13G2 layer table: {listed}")
    return layout


def flat_shape_count(layout: db.Layout, top: db.Cell) -> int:
    """Shapes under `top` as if flattened, counted through the hierarchy: each cell's own
    shapes times the number of times it is placed (arrays count every member)."""
    placed = {top.cell_index(): 1}
    for ci in layout.each_cell_top_down():      # parents before their children
        times = placed.get(ci, 0)
        for inst in layout.cell(ci).each_inst() if times else ():
            placed[inst.cell_index] = placed.get(inst.cell_index, 0) + times * inst.size()
    return sum(times * sum(layout.cell(ci).shapes(li).size() for li in layout.layer_indexes())
               for ci, times in placed.items())
