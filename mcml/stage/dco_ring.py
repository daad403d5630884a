"""The 4-stage differential ring DCO: four mcml_dco_stage_1 abutted in one row, one pair
of wires crossed, as one block cell.

The stages are instances of one subcell (the stage drawn without pin labels); the block
labels its own pins: D0..D3 on the first stage's code bars, Z_P/Z_N on the last stage's
outputs (the rails and bias tracks run through all four, labelled by the frame).
Wiring, above the stages' own layers (they use Metal1 and Metal2 only):
  each pin that is wired gets a via stack (Via1, Via2, Via3) at STACK_Y, above the pin
  band and below the VBP track, on a Metal1 stem from the pin (input tab stems, drain
  risers, code bars); Metal4 runs vertically from the stack to the net's track;
  ring nets run on Metal3 tracks (Via3 down), code bits on Metal5 tracks (Via4 up).
Ring: stage k's Z_P -> stage k+1's A_P and Z_N -> A_N (k = 1..3); the last stage's Z_P
goes back to the first stage's A_N and Z_N to A_P: the crossed pair that makes the loop
invert. Stage k's Z_N run overlaps stage k+1's, so the N runs alternate two tracks.
"""
from __future__ import annotations

import klayout.db as db

from .. import kit, template as T
from ..devices.geometry import Pen, snap
from .dco import DAC_BITS, DcoSizes, draw_dco_stage

STAGES = 4
STACK_Y = 2.39            # via stacks: Mn.b above the pins (1.915), below VBP (2.79)
PAD = 0.29                # via landing: Vn_a with 0.05 on every side
PAD_LONG = 0.50           # Metal2/Metal3 pads of a stack: PAD x PAD_LONG meets Mn.d
# Metal3 tracks (ring) and Metal5 tracks (code bits), centre y; PAD wide, Mn.b apart,
# clear of the stacks' Metal3 pads at STACK_Y
RING_TRACKS = {"rN": 0.30, "rP": 0.80, "Na": 1.30, "Nb": 1.80, "P": 2.95}
CODE_TRACKS = {"D0": 0.30, "D1": 0.80, "D2": 1.30, "D3": 1.80}


def ring_nets() -> list[tuple[str, str, list[tuple[int, str]]]]:
    """(net, track, [(stage, pin)]) of every wire the block draws."""
    nets = []
    for k in range(STAGES - 1):
        nets.append((f"p{k + 1}", "P", [(k, "Z_P"), (k + 1, "A_P")]))
        nets.append((f"n{k + 1}", "Na" if k % 2 == 0 else "Nb", [(k, "Z_N"), (k + 1, "A_N")]))
    last = STAGES - 1
    nets.append(("Z_P", "rP", [(last, "Z_P"), (0, "A_N")]))     # the crossed pair
    nets.append(("Z_N", "rN", [(last, "Z_N"), (0, "A_P")]))
    return nets


def _box(pen: Pen, layer: str, xc: float, yc: float, w: float, h: float) -> None:
    pen.box(layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)


def _stack(pen: Pen, x: float, pin: db.Box, stem: bool) -> None:
    """Via1/Via2/Via3 at (x, STACK_Y) with their pads; stem: a Metal1 stem from the pin's
    top (a drain riser needs none: it already runs up to its load)."""
    a = kit.rule("V1_a")
    y0 = pin.top * T.DBU - 0.05 if stem else STACK_Y - PAD / 2
    pen.box("Metal1", x - PAD / 2, y0, x + PAD / 2, STACK_Y + PAD / 2)
    for via in ("Via1", "Via2", "Via3"):
        _box(pen, via, x, STACK_Y, a, a)
    _box(pen, "Metal2", x, STACK_Y, PAD_LONG, PAD)
    _box(pen, "Metal3", x, STACK_Y, PAD_LONG, PAD)


def _drop(pen: Pen, x: float, y_track: float, via: str) -> None:
    """Metal4 from the stack down to a track and the via onto it."""
    a = kit.rule("V1_a")
    lo, hi = min(STACK_Y, y_track), max(STACK_Y, y_track)
    pen.box("Metal4", x - PAD / 2, lo - PAD / 2, x + PAD / 2, hi + PAD / 2)
    _box(pen, via, x, y_track, a, a)


def draw_dco_ring(layout: db.Layout, cell: db.Cell, sz: DcoSizes, stage_name: str,
                  crossed: bool = True) -> None:
    """crossed=False: a damaged copy for the tests, the last pair wired straight (Z_P back
    to A_P): the loop no longer inverts, DRC clean, rejected by LVS."""
    pen = Pen(layout, cell)
    stage = layout.cell(stage_name) if layout.has_cell(stage_name) else None
    if stage is None:
        stage = layout.create_cell(stage_name)
        pins, stack_x = draw_dco_stage(layout, stage, sz, labels=False)
    else:
        raise ValueError(f"{stage_name} already exists in the layout")
    width = round(stage.bbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary"))).width() * T.DBU, 3)
    for k in range(STAGES):
        cell.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(k * width, 0)))
    T.draw_frame(layout, cell, round(STAGES * width / T.SLICE_PITCH))

    def at(k: int, pin: str) -> tuple[float, db.Box]:
        return round(stack_x[pin] + k * width, 3), pins[pin].moved(T.um(k * width), 0)

    span: dict[str, list[float]] = {}
    for net, track, ends in ring_nets():
        if not crossed and net in ("Z_P", "Z_N"):
            ends = [ends[0], (0, "A_P" if net == "Z_P" else "A_N")]
        xs = []
        for k, pin in ends:
            x, b = at(k, pin)
            _stack(pen, x, b, stem=pin.startswith("A_"))
            _drop(pen, x, RING_TRACKS[track], "Via3")
            xs.append(x)
        pen.box("Metal3", min(xs) - PAD / 2, RING_TRACKS[track] - PAD / 2,
                max(xs) + PAD / 2, RING_TRACKS[track] + PAD / 2)
    for bit in DAC_BITS:
        xs = []
        for k in range(STAGES):
            x, b = at(k, bit)
            _stack(pen, x, b, stem=True)
            _drop(pen, x, CODE_TRACKS[bit], "Via4")
            xs.append(x)
        pen.box("Metal5", min(xs) - PAD / 2, CODE_TRACKS[bit] - PAD / 2,
                max(xs) + PAD / 2, CODE_TRACKS[bit] + PAD / 2)
    # the block's own pins: code bars of the first stage, outputs of the last
    for bit in DAC_BITS:
        T.label(cell, layout, "Metal1", bit, pins[bit])
    for out in ("Z_P", "Z_N"):
        T.label(cell, layout, "Metal1", out, pins[out].moved(T.um((STAGES - 1) * width), 0))
