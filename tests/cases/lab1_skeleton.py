"""The lab 1 student skeleton, built by code from the reference drawing code.

What a student starts from: the slice frame (rails, taps, wells, bias tracks), the tail,
the differential pair with its source strap, and the four signal pins with the pair's
drains wired up to Z_N / Z_P. Left as exercises: the two triode sg13_lv_pmos loads, their
pSD, the gate bar down to VBP, the source jogs up to VDD and the drains' run from the
pins up to the loads. Everything above the signal pins' top edge that the frame does not
draw is dropped (device layers whole, wiring clipped), so the skeleton stays DRC clean
while LVS must fail (no loads).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from mcml import kit, template as T
from mcml.cells import new_layout

CELL = "mcml_buf_pmos_1"


def skeleton(out: Path, name: str = CELL) -> Path:
    from mcml.cells import load_cell
    ref = new_layout()
    ref_cell = load_cell(CELL).build(ref, name)
    ref_cell.flatten(True)
    pins = db.Region(ref_cell.shapes(ref.layer(*kit.layer("Metal1.pin"))))
    pin_top = max(p.bbox().top for p in pins.each() if p.bbox().height() < 1000) * T.DBU
    width = ref_cell.bbox_per_layer(ref.layer(*kit.layer("prBoundary.boundary"))).width()
    slices = round(width * T.DBU / T.SLICE_PITCH)

    # the frame alone, drawn by the template code into a scratch cell
    frame_cell = ref.create_cell(f"{name}__frame")
    T.draw_frame(ref, frame_cell, slices)
    keep_below = db.Region(T.box(-10, -10, width * T.DBU + 10, pin_top))
    # Devices are kept whole or dropped whole (a gate cut in two is a new DRC error, not an
    # exercise): the NMOS below the NWell stay, the loads inside it go.
    nmos_area = db.Region(T.box(-10, -10, width * T.DBU + 10, T.NWELL_Y0))
    device_layers = {kit.layer(n) for n in ("Activ", "GatPoly", "Cont")}

    out_layout = new_layout()
    cell = out_layout.create_cell(name)
    for li in ref.layer_indexes():
        info = ref.get_info(li)
        frame = db.Region(frame_cell.shapes(li))
        drawn = db.Region(ref_cell.shapes(li))
        # pSD outside the frame covers only the loads: dropped with them
        is_psd = tuple(kit.layer("pSD")) == (info.layer, info.datatype)
        if is_psd:
            own = db.Region()
        elif (info.layer, info.datatype) in device_layers:
            own = (drawn - frame).merged().inside(nmos_area)
        else:
            own = (drawn - frame) & keep_below
        target = cell.shapes(out_layout.layer(info))
        target.insert((frame + own).merged())
        for s in ref_cell.shapes(li).each():     # labels: every one of the reference's
            if s.is_text():
                target.insert(s.text)
    out.parent.mkdir(parents=True, exist_ok=True)
    out_layout.write(str(out))
    return out
