"""A damaged filler: a Metal2 bridge between the VBN and VBP tracks (a short a DC test must see)."""
from pathlib import Path

import klayout.db as db

from mcml import kit, template as T
from mcml.cells import new_layout
from mcml.template_cells import build_filler


def bridged_filler(out: Path, name: str = "mcml_fill_2") -> Path:
    layout = new_layout()
    cell = build_filler(layout, name)
    x = T.SLICE_PITCH / 2
    cell.shapes(layout.layer(*kit.layer("Metal2"))).insert(
        T.box(x - 0.15, T.VBN_Y, x + 0.15, T.VBP_Y))
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out
