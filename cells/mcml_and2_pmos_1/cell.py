"""mcml_and2_pmos_1: Z = A & B. B on the lower pair (reports/headroom.md), A on the upper."""
from mcml.stage import size_stage_drawn
from mcml.stage.sizes import DIRECT_UPPER_UNITS
from mcml.stage.series import Direct, Pair, draw_series

LOWER = ("B_P", "B_N")                          # B_P steers the tail current to X1
SLOTS = (Pair(gates=("A_N", "A_P"), drains=("Z_P", "Z_N")),   # X1: A_P pulls Z_N low
         Direct("Z_P"))                         # X2 (B low): Z_P low


def sizes(targets: dict, graded: list[str]):
    return size_stage_drawn(targets["i_ss"], targets["swing"], targets["nm"], "pmos", levels=2,
                            upper_units=DIRECT_UPPER_UNITS)


def draw(layout, cell, sz) -> None:
    draw_series(layout, cell, LOWER, SLOTS, sz)
