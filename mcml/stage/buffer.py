"""The one-level MCML stage (a buffer at any drive and load), composed from the parts."""
from __future__ import annotations

import math

import klayout.db as db

from .. import kit, template as T
from .loads import draw_pmos_loads_beside, draw_pmos_loads_over, draw_res_loads
from .nmos import draw_nmos_half
from .sizes import StageSizes


def finish(layout: db.Layout, cell: db.Cell, pins: dict, labels: bool = True) -> None:
    """The template frame, as wide as the drawing, and the pin labels (labels=False: a
    cell placed inside a block, whose own pins the block labels)."""
    drawn = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("EXTBlock"))))
    drawn += db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Metal1"))))
    right = max(max(b.right for b in pins.values()), drawn.bbox().right) * T.DBU
    slices = math.ceil((right + 0.20) / T.SLICE_PITCH - 1e-9)
    T.draw_frame(layout, cell, slices)
    for name, b in pins.items() if labels else ():
        T.label(cell, layout, "Metal1", name, b)


def draw_loads(layout: db.Layout, cell: db.Cell, sz: StageSizes, pins: dict, risers: dict,
               pin_y: tuple, pin_access: bool = True) -> None:
    if sz.load != "pmos":
        draw_res_loads(layout, cell, sz, pins, risers, pin_y)
    elif sz.load_over:
        draw_pmos_loads_over(layout, cell, sz, pins, risers, pin_y)
    else:
        draw_pmos_loads_beside(layout, cell, sz, pins, risers, pin_y, pin_access)


def draw_buffer(layout: db.Layout, cell: db.Cell, sz: StageSizes, pin_access: bool = True) -> None:
    """Z_P follows A_P: MN1 (gate A_P) pulls Z_N down, MN2 (gate A_N) pulls Z_P down.
    pin_access=False: a cell never placed (study points) may run Metal2 over its pins."""
    pins, risers, pin_y = draw_nmos_half(layout, cell, sz)
    draw_loads(layout, cell, sz, pins, risers, pin_y, pin_access)
    finish(layout, cell, pins)


def buffer_cdl(name: str, sz: StageSizes) -> str:
    """The netlist of what draw_buffer makes, for study cells only: every graded cell's CDL
    is written by hand, and a test compares the two for the references."""
    pw, pl, png = sz.pair
    tw, tl, tng = sz.tail
    lines = [f".SUBCKT {name} A_P A_N Z_P Z_N VBN VBP VDD VSS",
             f"MN1 Z_N A_P S VSS sg13_lv_nmos W={pw:g}u L={pl:g}u ng={png}",
             f"MN2 Z_P A_N S VSS sg13_lv_nmos W={pw:g}u L={pl:g}u ng={png}"]
    lines += [f"MN{3 + h} S VBN VSS VSS sg13_lv_nmos W={tw:g}u L={tl:g}u ng={tng}"
              for h in range(sz.halves)]
    if sz.load == "pmos":
        lw, ll, lng = sz.load_size
        lines += [f"MP{k} {z} VBP VDD VDD sg13_lv_pmos W={lw:g}u L={ll:g}u ng={lng}"
                  for k, z in ((1, "Z_N"), (2, "Z_P"))]
    else:
        kind, rw, rl = sz["res"]
        lines += [f"R1 Z_N VDD VDD {kind} w={rw:g}u l={rl:g}u",
                  f"R2 VDD Z_P VDD {kind} w={rw:g}u l={rl:g}u"]
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
