"""The lab 4 student skeleton, built by code from the reference drawing code.

What a student starts from: the slice frame, the core (input pair, cross-coupled pair,
loads, the source strap and the A/Z pins) and the four code pins D0..D3 where the
reference has them. Left as the exercise: the tail DAC (the base finger and the 1, 2, 4,
8 unit stacks with their series switches, their gates onto VBN, the switch stems up to
the code pins, the source columns up to the strap). Everything of the reference left of
the A_P pin that the frame does not draw is dropped, except the code pins' Metal1 bars,
so the skeleton stays DRC clean while LVS must fail (no tail).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from mcml import kit, template as T
from mcml.cells import load_cell, new_layout

CELL = "mcml_dco_stage_1"
CODE = ("D0", "D1", "D2", "D3")


def skeleton(out: Path, name: str = CELL) -> Path:
    ref = new_layout()
    ref_cell = load_cell(CELL).build(ref, name)
    width = ref_cell.bbox_per_layer(ref.layer(*kit.layer("prBoundary.boundary"))).width()
    frame_cell = ref.create_cell(f"{name}__frame")
    T.draw_frame(ref, frame_cell, round(width * T.DBU / T.SLICE_PITCH))
    pins = db.Region(ref_cell.shapes(ref.layer(*kit.layer("Metal1.pin"))))
    labels = {s.text.string: s.text for s in
              ref_cell.shapes(ref.layer(*kit.layer("Metal1.text"))).each() if s.is_text()}
    def pin_of(n):
        t = labels[n]
        return pins.interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)))
    cut = pin_of("A_P").bbox().left - T.um(kit.rule("M1_b"))
    core = db.Region(db.Box(cut, -T.um(10), width + T.um(10), T.um(10)))
    bars = db.Region()
    for n in CODE:
        bars += pin_of(n)
    m1 = tuple(kit.layer("Metal1"))
    out_layout = new_layout()
    cell = out_layout.create_cell(name)
    for li in ref.layer_indexes():
        info = ref.get_info(li)
        frame = db.Region(frame_cell.shapes(li))
        drawn = db.Region(ref_cell.shapes(li))
        own = (drawn - frame) & core
        if (info.layer, info.datatype) == m1:
            own += (drawn - frame) & bars
        if tuple(kit.layer("Metal1.pin")) == (info.layer, info.datatype):
            own += bars
        target = cell.shapes(out_layout.layer(info))
        target.insert((frame + own).merged())
        for s in ref_cell.shapes(li).each():     # labels: every one of the reference's
            if s.is_text():
                target.insert(s.text)
    out.parent.mkdir(parents=True, exist_ok=True)
    out_layout.write(str(out))
    return out
