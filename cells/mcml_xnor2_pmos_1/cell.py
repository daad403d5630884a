"""mcml_xnor2_pmos_1: Z = !(A ^ B). The XOR2 drawing with Z_P and Z_N swapped: B on the
lower pair (reports/headroom.md), A on both upper pairs, each A gate facing its twin
across one shared tab (mcml/stage/series.py, draw_split_series)."""
from mcml.stage import size_stage_drawn
from mcml.stage.series import Pair, draw_split_series
from mcml.stage.sizes import DIRECT_UPPER_UNITS

LOWER = ("B_N", "B_P")                 # B_N steers the tail current to X2 (middle), B_P to X1
MIDDLE = Pair(gates=("A_N", "A_P"), drains=("Z_N", "Z_P"))    # X2 (B = 0): A_P pulls Z_P low
OUTER = Pair(gates=("A_N", "A_P"), drains=("Z_P", "Z_N"))     # X1 (B = 1): A_P pulls Z_N low


def sizes(targets: dict, graded: list[str]):
    return size_stage_drawn(targets["i_ss"], targets["swing"], targets["nm"], "pmos", levels=2,
                            upper_units=DIRECT_UPPER_UNITS)


def draw(layout, cell, sz) -> None:
    draw_split_series(layout, cell, LOWER, MIDDLE, OUTER, sz)
