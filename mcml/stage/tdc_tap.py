"""The flash TDC tap: lab 4's delay stage and lab 3's latch abutted in one row, as one
block cell (issue 12).

  | delay stage (mcml_dco_stage_1) | latch (mcml_latch_pmos_1) |
START enters the stage (A_P/A_N) and leaves it delayed (Z_P/Z_N, the next tap's A);
the latch samples the delayed START on its D (D_P/D_N) while STOP (CLK_P/CLK_N) is
high and holds it (Q_P/Q_N) once STOP falls. The two are instances of their own cells
drawn without pin labels; the block labels its pins.
Wiring as the ring block's (mcml/stage/dco_ring.py): a via stack (Via1..Via3) at each
end, Metal4 from it to a Metal5 track, the tracks taken by interval colouring. The
stage's stacks sit above its pins (STACK_Y, on the drain risers); the latch has Metal2
straps at that height, so its stacks sit on its D pins, clear of its straps below and
above them.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .. import kit, template as T
from ..devices.geometry import Pen, snap
from .dco import DcoSizes, draw_dco_stage
from .dco_ring import PAD, RING_TRACKS, assign_tracks, drop, stack
from .series import draw_series
from .sizes import StageSizes

# stage output -> latch input: the wires of one tap
TAP_WIRES = (("Z_P", "D_P"), ("Z_N", "D_N"))


@dataclass(frozen=True)
class TapSizes:
    stage: DcoSizes
    latch: StageSizes

    def bench_devices(self) -> dict:
        """Both parts share the row's VBN and VBP: the benches copy the stage's (the
        buffer's) bias devices."""
        return self.stage.bench_devices()


def _width(layout: db.Layout, cell: db.Cell) -> float:
    box = cell.bbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary")))
    return round(box.width() * T.DBU, 3)


def draw_parts(layout: db.Layout, sz: TapSizes, stage_name: str, latch_name: str,
               latch_module) -> tuple[db.Cell, dict, dict, db.Cell, dict]:
    """The stage and latch cells, drawn once per layout without labels: (stage, its pins,
    its stack x, latch, its pins)."""
    for name in (stage_name, latch_name):
        if layout.has_cell(name):
            raise ValueError(f"{name} already exists in the layout")
    stage = layout.create_cell(stage_name)
    s_pins, s_stack = draw_dco_stage(layout, stage, sz.stage, labels=False)
    latch = layout.create_cell(latch_name)
    l_pins = draw_series(layout, latch, latch_module.LOWER, latch_module.SLOTS, sz.latch,
                         floorplan="latch", labels=False)
    return stage, s_pins, s_stack, latch, l_pins


def latch_stack_y(pin: db.Box) -> float:
    """A latch pin's stack: on the pin, at its centre."""
    return snap((pin.bottom + pin.top) / 2 * T.DBU)


def draw_tdc_tap(layout: db.Layout, cell: db.Cell, sz: TapSizes, stage_name: str,
                 latch_name: str, latch_module, clock_cut: bool = False,
                 labels: bool = True) -> tuple[dict, dict]:
    """clock_cut=True: a damaged copy for the tests, the latch instance's CLK_P pin left
    unlabelled and unwired (the block's CLK_P reaches nothing). labels=False: a tap inside
    the line block, which labels its own pins. Returns the tap's pin boxes (DBU) and the x
    (um) of the stage's stacks (tdc_line.py wires the next tap there)."""
    pen = Pen(layout, cell)
    stage, s_pins, s_stack, latch, l_pins = draw_parts(layout, sz, stage_name, latch_name,
                                                      latch_module)
    ws = _width(layout, stage)
    cell.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(0, 0)))
    cell.insert(db.DCellInstArray(latch.cell_index(), db.DTrans(ws, 0)))
    T.draw_frame(layout, cell, round((ws + _width(layout, latch)) / T.SLICE_PITCH))
    moved = {p: b.moved(T.um(ws), 0) for p, b in l_pins.items()}
    ends = {}
    for z, d in TAP_WIRES:
        xd = snap((moved[d].left + moved[d].right) / 2 * T.DBU)
        ends[z] = (s_stack[z], xd, latch_stack_y(moved[d]))
    track = assign_tracks({z: (min(e[0], e[1]), max(e[0], e[1])) for z, e in ends.items()},
                          RING_TRACKS)
    for z, d in TAP_WIRES:
        xs, xd, yd = ends[z]
        stack(pen, xs, s_pins[z], stem=False)
        drop(pen, xs, track[z], "Via4")
        stack(pen, xd, moved[d], stem=False, y=yd)
        drop(pen, xd, track[z], "Via4", y_stack=yd)
        pen.box("Metal5", min(xs, xd) - PAD / 2, track[z] - PAD / 2,
                max(xs, xd) + PAD / 2, track[z] + PAD / 2)
    pins = {p: s_pins[p] for p in ("A_P", "A_N", "Z_P", "Z_N", "D0", "D1", "D2", "D3")}
    pins |= {p: moved[p] for p in ("CLK_P", "CLK_N", "Q_P", "Q_N")
             if not (clock_cut and p == "CLK_P")}
    for p, b in pins.items() if labels else ():
        T.label(cell, layout, "Metal1", p, b)
    return pins, s_stack
