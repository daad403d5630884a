"""Damaged copies of the lab 1 reference that the grader must reject, built by code from
the reference GDS (never hand-edited)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from mcml import kit, template as T


def _read(src: Path) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(src))
    cell = layout.top_cell()
    cell.flatten(True)
    return layout, cell


def _region(layout, cell, name) -> db.Region:
    return db.Region(cell.shapes(layout.layer(*kit.layer(name))))


def tail_source_contacts(layout: db.Layout, cell: db.Cell) -> db.Region:
    """Contacts on the tail's source diffusion: Cont inside the device Activ (not the tap)
    and under the VSS net's Metal1 (the rail and the columns that drop onto it). Only the
    tail's sources are on VSS in the device region."""
    m1 = _region(layout, cell, "Metal1").merged()
    vss = m1.interacting(db.Region(T.box(0, T.VSS_RAIL_Y - 0.01, 0.01, T.VSS_RAIL_Y + 0.01)))
    device_activ = _region(layout, cell, "Activ").merged() & db.Region(
        T.box(-10, T.NMOS_Y0, 1e3, T.NMOS_Y1))
    return _region(layout, cell, "Cont").inside(vss).inside(device_activ)


def without_tail_source_contact(src: Path, out: Path) -> Path:
    """Every contact of the tail's source removed (two columns of two contacts in the
    reference): the tail's source diffusion no longer reaches VSS."""
    layout, cell = _read(src)
    doomed = tail_source_contacts(layout, cell)
    if doomed.is_empty():
        raise AssertionError("no tail source contact found: the reference changed")
    shapes = cell.shapes(layout.layer(*kit.layer("Cont")))
    for s in list(shapes.each()):
        if not (db.Region(s.polygon) & doomed).is_empty():
            shapes.erase(s)
    layout.write(str(out))
    return out


def vbp_track_on_rail(src: Path, out: Path, rail_y: float = T.VDD_RAIL_Y) -> Path:
    """The VBP Metal2 track and its label moved from VBP_Y onto the VDD rail: the via
    pad that joins the load gates stays where the track was."""
    layout, cell = _read(src)
    dy = T.um(rail_y - T.VBP_Y)
    width = cell.bbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary"))).width()
    track = T.box(0, T.VBP_Y - T.BIAS_WIDTH / 2, width * T.DBU, T.VBP_Y + T.BIAS_WIDTH / 2)
    m2 = cell.shapes(layout.layer(*kit.layer("Metal2")))
    moved = 0
    for s in list(m2.each()):
        if s.is_box() and s.box == track:
            s.box = s.box.moved(0, dy)
            moved += 1
    for layer in ("Metal2.pin", "Metal2.text"):
        for s in list(cell.shapes(layout.layer(*kit.layer(layer))).each()):
            if s.is_text() and s.text.string == "VBP":
                s.text = s.text.moved(0, dy)
            elif s.is_box() and s.box == track:
                s.box = s.box.moved(0, dy)
    if moved != 1:
        raise AssertionError(f"expected one VBP track box, found {moved}")
    layout.write(str(out))
    return out


def slowed_netlist(src: Path, out: Path, cell: str, extra_f: float = 20e-15) -> Path:
    """The extracted netlist with extra_f of wiring capacitance to ground on each output,
    as a long output route would add: same devices, same function, slower."""
    lines = Path(src).read_text().splitlines()
    inside = False
    for i, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            lines[i:i] = [f"Cslow_zp Z_P 0 {extra_f}", f"Cslow_zn Z_N 0 {extra_f}"]
            break
    else:
        raise AssertionError(f"no .subckt {cell} ... .ends in {src}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
