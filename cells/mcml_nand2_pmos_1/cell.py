"""mcml_nand2_pmos_1: Z = !(A & B). The AND2 drawing with Z_P and Z_N swapped."""
from mcml.stage import size_stage_drawn
from mcml.stage.sizes import DIRECT_UPPER_UNITS
from mcml.stage.series import Direct, Pair, draw_series

LOWER = ("B_P", "B_N")
SLOTS = (Pair(gates=("A_N", "A_P"), drains=("Z_N", "Z_P")),   # X1: A_P pulls Z_P low
         Direct("Z_N"))                         # X2 (B low): Z_N low, Z = 1


def sizes(targets: dict, graded: list[str]):
    return size_stage_drawn(targets["i_ss"], targets["swing"], targets["nm"], "pmos", levels=2,
                            upper_units=DIRECT_UPPER_UNITS)


def draw(layout, cell, sz) -> None:
    draw_series(layout, cell, LOWER, SLOTS, sz)
