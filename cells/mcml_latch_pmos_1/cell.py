"""mcml_latch_pmos_1: D latch, transparent while CLK is high. The clock is on the lower
pair; CLK_P steers the tail current to the tracking pair (D), CLK_N to the cross-coupled
hold pair on Q (mcml/stage/series.py cross_coupled), drawn in the latch floorplan (the two
upper pairs side by side, short outputs: series.py _latch)."""
from mcml.stage import size_stage_drawn
from mcml.stage.sizes import LATCH_HOLD_UNITS
from mcml.stage.series import Pair, cross_coupled, draw_series

LOWER = ("CLK_P", "CLK_N")                      # CLK_P high: X1, the tracking pair
SLOTS = (Pair(gates=("D_P", "D_N"), drains=("Q_N", "Q_P")),   # D_P pulls Q_N low: Q = 1
         cross_coupled(("Q_N", "Q_P")))         # Q_P high pulls Q_N low: Q held


def sizes(targets: dict, graded: list[str]):
    return size_stage_drawn(targets["i_ss"], targets["swing"], targets["nm"], "pmos", levels=2,
                            hold_units=LATCH_HOLD_UNITS)


def draw(layout, cell, sz) -> None:
    draw_series(layout, cell, LOWER, SLOTS, sz, floorplan="latch")
