"""The TDC tap and line and damaged copies, built by code from the good cells: the tap
with its latch's clock cut off (mcml/stage/tdc_tap.py clock_cut: the latch instance's
CLK_P reaches no pin of the block, so STOP never clocks it), and the line with one tap's
latch left off the STOP wiring (tdc_line.py cut_clock_of: that tap's Via4 onto the CLK_P
track left out)."""
from __future__ import annotations

from pathlib import Path

from mcml.cells import load_cell, new_layout
from mcml.stage.tdc_line import draw_tdc_line
from mcml.stage.tdc_tap import draw_tdc_tap

TAP = "mcml_tdc_tap_1"
LINE = "mcml_tdc8_1"


def _write(layout, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def good(out: Path, name: str = TAP) -> Path:
    layout = new_layout()
    load_cell(name).build(layout)
    return _write(layout, out)


def tap_clock_cut(out: Path) -> Path:
    cell = load_cell(TAP)
    mod = cell.module
    layout = new_layout()
    top = layout.create_cell(TAP)
    draw_tdc_tap(layout, top, cell.sizes(), mod.STAGE, mod.LATCH, load_cell(mod.LATCH).module,
                 clock_cut=True)
    return _write(layout, out)


def line_clock_cut(out: Path, tap: int = 3) -> Path:
    cell = load_cell(LINE)
    mod = load_cell(TAP).module
    layout = new_layout()
    top = layout.create_cell(LINE)
    draw_tdc_line(layout, top, cell.sizes(), TAP, mod.STAGE, mod.LATCH,
                  load_cell(mod.LATCH).module, cut_clock_of=tap)
    return _write(layout, out)
