"""No cell of ours may be a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 against
every cell of the kit's sg13g2_stdcell.gds, in all 8 orientations. Shapes are compared
after moving each cell's bounding box (of the three layers) to the origin, and only
when the bounding boxes have the same size, which keeps it fast."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import kit

LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = [db.Trans(rot, mirror, 0, 0) for mirror in (False, True) for rot in range(4)]


def _shapes(layout: db.Layout, cell: db.Cell) -> list[db.Region]:
    out = []
    for name in LAYERS:
        idx = layout.find_layer(*kit.layer(name))
        out.append(db.Region() if idx is None
                   else db.Region(cell.begin_shapes_rec(idx)).merged())
    return out


def _normalised(regions: list[db.Region], trans: db.Trans) -> tuple[tuple[int, int], list[db.Region]]:
    moved = [r.transformed(trans) for r in regions]
    box = db.Box()
    for r in moved:
        box += r.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    return (box.width(), box.height()), [r.transformed(shift) for r in moved]


def _layout_cells(gds: Path, dbu: float) -> dict[str, list[db.Region]]:
    layout = db.Layout()
    layout.read(str(gds))
    if abs(layout.dbu - dbu) > 1e-12:
        raise ValueError(f"{gds} has dbu {layout.dbu}, not {dbu}")
    return {c.name: _shapes(layout, c) for c in layout.each_cell()}


def kit_cells(dbu: float = 0.001) -> dict[str, list[db.Region]]:
    return _layout_cells(kit.stdcell("gds", "sg13g2_stdcell.gds"), dbu)


def find_copies(ours: dict[str, Path], theirs: dict[str, list[db.Region]] | None = None,
                dbu: float = 0.001) -> list[str]:
    """ours: cell name -> GDS. Returns 'ours == kit (orientation)' for every equal pair."""
    theirs = theirs if theirs is not None else kit_cells(dbu)
    kit_norm = {}
    for name, regions in theirs.items():
        if all(r.is_empty() for r in regions):
            continue
        size, norm = _normalised(regions, db.Trans())
        kit_norm.setdefault(size, []).append((name, norm))
    found = []
    for name, gds in sorted(ours.items()):
        layout = db.Layout()
        layout.read(str(gds))
        regions = _shapes(layout, layout.cell(name))
        for trans in ORIENTATIONS:
            size, norm = _normalised(regions, trans)
            for kit_name, kit_regions in kit_norm.get(size, []):
                if all((a ^ b).is_empty() for a, b in zip(norm, kit_regions)):
                    found.append(f"{name} == {kit_name} ({trans})")
    return found
