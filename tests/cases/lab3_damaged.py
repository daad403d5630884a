"""The lab 3 latch and damaged copies of it, built by code from the good cell: D and the
clock swapped (labels exchanged), and the hold pair not cross-coupled (its gates on pins
of their own instead of on the outputs)."""
from __future__ import annotations

from pathlib import Path

from mcml.cells import load_cell, new_layout
from mcml.stage.series import Pair, draw_series
from tests.cases.views_damage import labels_renamed

LATCH = "mcml_latch_pmos_1"


def good(out: Path, name: str = LATCH) -> Path:
    layout = new_layout()
    load_cell(name).build(layout)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def d_clk_swapped(src: Path, out: Path) -> Path:
    """The D and CLK pin labels exchanged (both polarities): the clock drives the tracking
    pair and D the lower pair."""
    out.parent.mkdir(parents=True, exist_ok=True)
    return labels_renamed(src, LATCH, {"D_P": "CLK_P", "CLK_P": "D_P",
                                       "D_N": "CLK_N", "CLK_N": "D_N"}, out)


def hold_not_cross_coupled(out: Path) -> Path:
    """The latch drawn with a plain pair in the hold slot: its gates on pins HOLD_N/HOLD_P
    of their own, not on the outputs."""
    cell = load_cell(LATCH)
    mod = cell.module
    layout = new_layout()
    top = layout.create_cell(LATCH)
    draw_series(layout, top, mod.LOWER,
                (mod.SLOTS[0], Pair(gates=("HOLD_N", "HOLD_P"), drains=mod.SLOTS[1].drains)),
                cell.sizes(), floorplan="latch")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out
