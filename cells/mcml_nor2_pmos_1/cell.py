"""mcml_nor2_pmos_1: Z = !(A | B). The AND2 drawing with every input's P/N swapped
(!A & !B)."""
from mcml.stage import size_stage_drawn
from mcml.stage.sizes import DIRECT_UPPER_UNITS
from mcml.stage.series import Direct, Pair, draw_series

LOWER = ("B_N", "B_P")                          # B low steers the tail current to X1
SLOTS = (Pair(gates=("A_P", "A_N"), drains=("Z_P", "Z_N")),   # X1: A_N pulls Z_N low, Z = 1
         Direct("Z_P"))                         # X2 (B high): Z_P low, Z = 0


def sizes(targets: dict, graded: list[str]):
    return size_stage_drawn(targets["i_ss"], targets["swing"], targets["nm"], "pmos", levels=2,
                            upper_units=DIRECT_UPPER_UNITS)


def draw(layout, cell, sz) -> None:
    draw_series(layout, cell, LOWER, SLOTS, sz)
