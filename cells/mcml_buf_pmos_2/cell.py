"""mcml_buf_pmos_2: MCML buffer, triode sg13_lv_pmos loads on VBP, I_SS from the datasheet."""
from mcml.stage import draw_buffer, size_stage_drawn


def sizes(targets: dict, graded: list[str]):
    return size_stage_drawn(targets["i_ss"], targets["swing"], targets["nm"], "pmos")


def draw(layout, cell, sz) -> None:
    draw_buffer(layout, cell, sz)
