"""mcml_buf_rppd_2: MCML buffer, rppd loads, R_D drawn for the middle of R's spread over
the datasheet's graded conditions (the kit's resistor corners alone move it +/-10 %)."""
from mcml.stage import draw_buffer, size_stage_drawn


def sizes(targets: dict, graded: list[str]):
    return size_stage_drawn(targets["i_ss"], targets["swing"], targets["nm"], "rppd", graded)


def draw(layout, cell, sz) -> None:
    draw_buffer(layout, cell, sz)
