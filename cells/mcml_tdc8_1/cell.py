"""mcml_tdc8_1: a flash TDC line of eight mcml_tdc_tap_1 abutted in one row: START down the
chain of delay stages, STOP clocking every latch (mcml/stage/tdc_line.py)."""
from mcml.cells import load_cell
from mcml.stage.tdc_line import draw_tdc_line

TAP = "mcml_tdc_tap_1"


def sizes(targets: dict, graded: list[str]):
    return load_cell(TAP).sizes()


def draw(layout, cell, sz) -> None:
    tap = load_cell(TAP).module
    draw_tdc_line(layout, cell, sz, TAP, tap.STAGE, tap.LATCH, load_cell(tap.LATCH).module)
