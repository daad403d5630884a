"""mcml_dco4_1: the 4-stage differential ring DCO, four mcml_dco_stage_1 abutted in one
row, one pair of wires crossed (mcml/stage/dco_ring.py)."""
from mcml.stage.dco import size_dco_drawn
from mcml.stage.dco_ring import draw_dco_ring

STAGE = "mcml_dco_stage_1"


def sizes(targets: dict, graded: list[str]):
    return size_dco_drawn(targets["i_ss"], targets["swing"], targets["nm"])


def draw(layout, cell, sz) -> None:
    draw_dco_ring(layout, cell, sz, STAGE)
