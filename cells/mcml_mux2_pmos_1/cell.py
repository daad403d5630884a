"""mcml_mux2_pmos_1: Z = S ? D1 : D0. The select is on the lower pair (reports/headroom.md),
D0's pair in the middle, D1's two devices either side of it (mcml/stage/series.py,
draw_split_series): each output's drains sit together, under its load."""
from mcml.stage import size_stage_drawn
from mcml.stage.series import Pair, draw_split_series
from mcml.stage.sizes import DIRECT_UPPER_UNITS

LOWER = ("S_N", "S_P")                 # S_N steers the tail current to D0's pair, S_P to D1's
MIDDLE = Pair(gates=("D0_P", "D0_N"), drains=("Z_N", "Z_P"))    # D0_P pulls Z_N low: Z = 1
OUTER = Pair(gates=("D1_P", "D1_N"), drains=("Z_N", "Z_P"))     # D1_P pulls Z_N low: Z = 1


def sizes(targets: dict, graded: list[str]):
    return size_stage_drawn(targets["i_ss"], targets["swing"], targets["nm"], "pmos", levels=2,
                            upper_units=DIRECT_UPPER_UNITS)


def draw(layout, cell, sz) -> None:
    draw_split_series(layout, cell, LOWER, MIDDLE, OUTER, sz)
