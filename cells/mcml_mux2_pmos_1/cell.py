"""mcml_mux2_pmos_1: Z = S ? D1 : D0. The select is on the lower pair (reports/headroom.md),
D0 and D1 on the two upper pairs."""
from mcml.stage import size_stage_drawn
from mcml.stage.series import Pair, draw_series

LOWER = ("S_N", "S_P")                          # S low steers the tail current to D0's pair
SLOTS = (Pair(gates=("D0_P", "D0_N"), drains=("Z_N", "Z_P")),   # D0_P pulls Z_N low: Z = 1
         Pair(gates=("D1_N", "D1_P"), drains=("Z_P", "Z_N")))   # D1_P pulls Z_N low: Z = 1


def sizes(targets: dict, graded: list[str]):
    return size_stage_drawn(targets["i_ss"], targets["swing"], targets["nm"], "pmos", levels=2)


def draw(layout, cell, sz) -> None:
    draw_series(layout, cell, LOWER, SLOTS, sz)
