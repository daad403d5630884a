"""mcml_c2c_1: CML-to-CMOS converter. The buffer's MCML input stage (pair and tail on VBN)
with a sg13_lv_pmos current-mirror load turns the differential input into one node Y;
two CMOS inverters make Z full swing (mcml/stage/converter.py)."""
from mcml.stage.converter import draw_converter
from mcml.stage.sizes import size_converter_drawn


def sizes(targets: dict, graded: list[str]):
    return size_converter_drawn(targets["i_ss"], targets["swing"], targets["nm"])


def draw(layout, cell, sz) -> None:
    draw_converter(layout, cell, sz)
