"""mcml_xor2_pmos_1: Z = A ^ B. B on the lower pair (reports/headroom.md), A on both upper
pairs, which share A_P's tab between them."""
from mcml.stage import size_stage_drawn
from mcml.stage.series import Pair, draw_series

LOWER = ("B_P", "B_N")                          # B_P steers the tail current to X1
SLOTS = (Pair(gates=("A_N", "A_P"), drains=("Z_N", "Z_P")),   # X1 (B = 1): A_P pulls Z_P low
         Pair(gates=("A_P", "A_N"), drains=("Z_N", "Z_P")))   # X2 (B = 0): A_P pulls Z_N low


def sizes(targets: dict, graded: list[str]):
    return size_stage_drawn(targets["i_ss"], targets["swing"], targets["nm"], "pmos", levels=2)


def draw(layout, cell, sz) -> None:
    draw_series(layout, cell, LOWER, SLOTS, sz)
