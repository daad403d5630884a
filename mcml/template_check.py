"""The grader's "template" level: does a cell keep the slice template?

check_template(gds, topcell) returns named violations (empty = keeps the template):
outline, rails, taps' wells, bias tracks, where the Metal1 signal pins sit, that no
internal Metal2 comes within Mn_b of a pin (the router's Via1 pad lands anywhere on it)
and that from a landing a Via2 reaches a Metal3 track of the block past that Metal2.
Every expected position comes from mcml/template.py.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from . import kit, template as T

GRID = T.um(T.SITE_WIDTH)


def _region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def _labels(layout: db.Layout, cell: db.Cell, metal: str) -> dict[str, list[db.Point]]:
    found: dict[str, list[db.Point]] = {}
    it = cell.begin_shapes_rec(layout.layer(*kit.layer(f"{metal}.text")))
    while not it.at_end():
        if it.shape().is_text():
            text = it.shape().text.transformed(it.trans())
            found.setdefault(text.string, []).append(db.Point(text.x, text.y))
        it.next()
    return found


def _covered(region: db.Region, want: db.Box) -> bool:
    return (db.Region(want) - region).is_empty()


def _fmt(v: float) -> str:
    return f"{v:.2f}"


def check_cell(layout: db.Layout, cell: db.Cell) -> list[str]:
    bad: list[str] = []
    # Outline: one prBoundary box at the origin, ROW_HEIGHT tall, width on the site grid.
    outline = _region(layout, cell, "prBoundary.boundary") + _region(layout, cell, "prBoundary")
    outline.merge()
    if outline.count() != 1 or not outline.is_box():
        return bad + [f"prBoundary is not one box ({outline.count()} shapes)"]
    ob = outline.bbox()
    if ob.left != 0 or ob.bottom != 0:
        bad.append(f"prBoundary origin at ({ob.left * T.DBU}, {ob.bottom * T.DBU}), not (0, 0)")
    if ob.height() != T.um(T.ROW_HEIGHT):
        bad.append(f"height {ob.height() * T.DBU:.3f} is not the row height {T.ROW_HEIGHT:.2f}")
    if ob.width() % GRID:
        bad.append(f"width {ob.width() * T.DBU:.3f} not on the {T.SITE_WIDTH} grid")
    w = ob.width() * T.DBU

    m1, m2 = _region(layout, cell, "Metal1"), _region(layout, cell, "Metal2")
    m1_labels, m2_labels = _labels(layout, cell, "Metal1"), _labels(layout, cell, "Metal2")
    rails = {}
    for net, y in (("VSS", T.VSS_RAIL_Y), ("VDD", T.VDD_RAIL_Y)):
        rail = T.box(0, y - T.RAIL_WIDTH / 2, w, y + T.RAIL_WIDTH / 2)
        rails[net] = rail
        if not _covered(m1, rail):
            bad.append(f"{net} rail cut or missing at y={_fmt(y)}")
        if not any(rail.contains(p) for p in m1_labels.get(net, [])):
            bad.append(f"{net} label missing on its rail")

    for net, y in (("VBN", T.VBN_Y), ("VBP", T.VBP_Y)):
        track = T.box(0, y - T.BIAS_WIDTH / 2, w, y + T.BIAS_WIDTH / 2)
        if not _covered(m2, track):
            bad.append(f"{net} track missing at y={_fmt(y)}")
        elif not any(track.contains(p) for p in m2_labels.get(net, [])):
            bad.append(f"{net} label missing on its track")
    # A bias line on a rail would short the supply across every abutting cell.
    for net, rail in rails.items():
        if not (m2 & db.Region(rail)).is_empty():
            bad.append(f"Metal2 on {net} rail")

    # NWell inside the outline is exactly the template's upper band.
    nwell_in = _region(layout, cell, "NWell") & db.Region(ob)
    nwell_want = db.Region(T.box(0, T.NWELL_Y0, w, T.ROW_HEIGHT))
    if not (nwell_in ^ nwell_want).is_empty():
        b = (nwell_in ^ nwell_want).bbox()
        bad.append(f"NWell differs from the template band {T.NWELL_Y0}..{T.NWELL_Y1} "
                   f"near y={_fmt(b.bottom * T.DBU)}")

    # Metal1 signal pins: .pin shapes carrying a non-supply label, inside the pin band.
    pins = _region(layout, cell, "Metal1.pin")
    metal2 = _region(layout, cell, "Metal2")
    band = T.box(0, T.PIN_BAND_Y0, w, T.PIN_BAND_Y1)
    for name, points in sorted(m1_labels.items()):
        if name in T.SUPPLY_PINS:
            continue
        for p in points:
            shape = pins.interacting(db.Region(db.Box(p, p).enlarged(1)))
            if shape.is_empty():
                bad.append(f"pin {name} label without a Metal1.pin shape")
                continue
            sb = shape.bbox()
            if not sb.inside(band):
                bad.append(f"pin {name} outside the pin band {T.PIN_BAND_Y0:.2f}..{T.PIN_BAND_Y1:.2f}")
            if sb.width() < T.um(T.PIN_MIN_WIDTH):
                bad.append(f"pin {name} narrower than {T.PIN_MIN_WIDTH}")
            if sb.height() < T.um(T.PIN_MIN_HEIGHT):
                bad.append(f"pin {name} lower than {T.PIN_MIN_HEIGHT}")
            missed = unreachable_phases(shape, ob.width())
            if missed:
                bad.append(f"pin {name} holds no Via1 landing on a Metal2 track at site phase(s) "
                           + ", ".join(_fmt(m * T.TRACK_PHASE_STEP) for m in missed))
            else:
                cut_off = metal3_unreached(shape, ob.width(), metal2)
                if cut_off:
                    bad.append(f"pin {name}: no Via2 up to a Metal3 track clear of internal "
                               "Metal2 at site phase(s) " + ", ".join(cut_off))
            # the router's Via1 lands anywhere on the pin: its Metal2 pad must be free
            if not (metal2 & shape.sized(T.um(kit.rule("Mn_b")) - 1)).is_empty():
                bad.append(f"pin {name}: internal Metal2 within Mn_b of its Via1 landing")
    return bad


def _landing_centres(pin: db.Region) -> db.Region:
    # Centres where a landing fits = the pin eroded by half the landing each way, less one
    # database unit so a pin exactly one landing tall keeps a (thin) centre line; centres on
    # the kit's 5 nm grid are still judged exactly.
    return pin.merged().sized(1 - T.um(T.V1_LANDING_W / 2), 1 - T.um(T.V1_LANDING_H / 2), 2)


def _phases_missed(width: int, fits) -> list[int]:
    """Phases (in TRACK_PHASE_STEP) of the vertical Metal2 tracks against the cell origin
    at which no track x, unmirrored and mirrored, passes fits(x)."""
    pitch, step = T.um(T.METAL2_TRACK_PITCH), T.um(T.TRACK_PHASE_STEP)
    missed = []
    for k in range(T.TRACK_PHASES):
        xs = range(k * step, width + 1, pitch)
        if not (any(fits(x) for x in xs) and any(fits(width - x) for x in xs)):
            missed.append(k)
    return missed


def unreachable_phases(pin: db.Region, width: int) -> list[int]:
    """Phases at which no Metal2 track x holds a whole Via1 landing inside the pin."""
    centres, bb = _landing_centres(pin), pin.bbox()
    return _phases_missed(width, lambda xc: not (
        centres & db.Region(db.Box(xc - 1, bb.bottom, xc + 1, bb.top))).is_empty())


def metal3_tracks(flipped: bool) -> list[int]:
    """y of the block's Metal3 tracks across a cell in an N row, or an FS row (flipped)."""
    ys, y = [], T.METAL3_TRACK_OFFSET
    while y < T.ROW_HEIGHT:
        ys.append(T.um(T.ROW_HEIGHT - y if flipped else y))
        y += T.METAL3_TRACK_PITCH
    return ys


def _stub_reaches(centres: db.Region, xc: int, keep_out: db.Region, tracks: list[int]) -> bool:
    """A Via1 landing centred at x = xc and a vertical Metal2 stub from its pad to a Via2
    on one of the tracks, the whole stub outside keep_out."""
    hw, hh = T.um(T.V2_PAD_W / 2), T.um(T.V2_PAD_H / 2)
    bb = centres.bbox()
    for part in (centres & db.Region(db.Box(xc - 1, bb.bottom, xc + 1, bb.top))).each():
        y0, y1 = part.bbox().bottom, part.bbox().top
        for yt in tracks:
            yv = min(max(yt, y0), y1)          # the landing nearest the track
            if (keep_out & db.Region(db.Box(xc - hw, min(yv, yt) - hh,
                                            xc + hw, max(yv, yt) + hh))).is_empty():
                return True
    return False


def metal3_unreached(pin: db.Region, width: int, metal2: db.Region) -> list[str]:
    """Phases (as "0.12" or "0.12 FS") at which no landing on the pin reaches a Metal3
    track of the block through a vertical Metal2 stub keeping Mn_b from the cell's other
    Metal2 (internal wiring and the bias tracks), in an N row or an FS row."""
    centres = _landing_centres(pin)
    keep_out = metal2.sized(T.um(kit.rule("Mn_b")) - 1)
    return [_fmt(k * T.TRACK_PHASE_STEP) + (" FS" if flipped else "")
            for flipped in (False, True)
            for k in _phases_missed(width, lambda xc: _stub_reaches(
                centres, xc, keep_out, metal3_tracks(flipped)))]


def check_template(gds: Path, topcell: str) -> list[str]:
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(topcell)
    if cell is None:
        return [f"no cell {topcell} in {gds}"]
    return check_cell(layout, cell)
