"""mcml_tdc_tap_1: one flash TDC tap, lab 4's delay stage (START down the chain) and lab 3's
latch (samples the delayed START, clocked by STOP) abutted as one block cell
(mcml/stage/tdc_tap.py)."""
from mcml.cells import load_cell
from mcml.stage.tdc_tap import TapSizes, draw_tdc_tap

STAGE = "mcml_dco_stage_1"
LATCH = "mcml_latch_pmos_1"


def sizes(targets: dict, graded: list[str]):
    return TapSizes(load_cell(STAGE).sizes(), load_cell(LATCH).sizes())


def draw(layout, cell, sz) -> None:
    draw_tdc_tap(layout, cell, sz, STAGE, LATCH, load_cell(LATCH).module)
