"""mcml_dco_stage_1: the DCO delay stage. An MCML buffer (triode sg13_lv_pmos loads on VBP)
with a cross-coupled NMOS pair on its tail and a 4-bit binary tail DAC of series-switched
units on VBN (mcml/stage/dco.py)."""
from mcml.stage.dco import draw_dco_stage, size_dco_drawn


def sizes(targets: dict, graded: list[str]):
    return size_dco_drawn(targets["i_ss"], targets["swing"], targets["nm"])


def draw(layout, cell, sz) -> None:
    draw_dco_stage(layout, cell, sz)
