"""The lab 3 latch and flip-flop and damaged copies of them, built by code from the good
cells: the latch's D and clock swapped (labels exchanged), its hold pair not cross-coupled
(its gates on pins of their own instead of on the outputs), and the flip-flop's two
latches on the same clock phase (the slave drawn with the master's clock tabs)."""
from __future__ import annotations

from pathlib import Path

from mcml.cells import load_cell, new_layout
from mcml.stage.flip_flop import LatchNets, draw_flip_flop
from mcml.stage.series import Pair, draw_series
from tests.cases.views_damage import labels_renamed

LATCH = "mcml_latch_pmos_1"
FLIP_FLOP = "mcml_dff_pmos_1"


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


def flip_flop_same_phase(out: Path) -> Path:
    """The flip-flop with its slave on the master's clock phase (L_t on CLK_N, L_h on
    CLK_P): both latches track while CLK is low, so it is a latch pair, not edge-triggered."""
    cell = load_cell(FLIP_FLOP)
    mod = cell.module
    layout = new_layout()
    top = layout.create_cell(FLIP_FLOP)
    draw_flip_flop(layout, top, mod.MASTER, LatchNets(lower=mod.MASTER.lower,
                                                      track=mod.SLAVE.track), cell.sizes())
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out
