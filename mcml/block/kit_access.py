"""Which kit cells can still be reached under our bias lines, computed from the kit's LEF.

In a block with our cells, pdngen draws a Metal2 VBN and VBP line across every row at the
template's track y (mirrored in FS rows). Signal routing starts on Metal2 (the platform's
MIN_ROUTING_LAYER), so a kit cell's Metal1 pin is reached only through a Via1. A pin is
reachable when some Via1 of the kit's tech LEF (the DEFAULT single-cut Via1 definitions)
fits with its Metal1 enclosure inside the pin and its Metal2 pad at least Mn.b from every
bias line, in both row orientations. Cells with an unreachable signal pin are kept out of
blocks with our cells (DONT_USE_CELLS). Pin shapes alone: the Metal2 track grid and the
cell's other shapes are the router's business (its access points sit on the Metal1 tracks,
which the block lays on the row grid: mcml/block/make_tracks.tcl).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit, template
from ..harness.lef import read_lef


@dataclass(frozen=True)
class ViaDef:
    name: str
    metal1: tuple[float, float, float, float]
    metal2: tuple[float, float, float, float]


def via1_defs(tech_lef: Path | None = None) -> list[ViaDef]:
    """The DEFAULT single-cut Via1 definitions of the kit's tech LEF (Via1_XY, _YX, ...)."""
    text = Path(tech_lef or kit.stdcell("lef", "sg13g2_tech.lef")).read_text()
    vias = []
    for m in re.finditer(r"^Via\s+(Via1_\w+)\s+DEFAULT(.*?)END\s+\1", text, re.S | re.M | re.I):
        rects = dict(re.findall(r"LAYER\s+(\w+)\s*;\s*RECT\s+([-\d.\s]+);", m.group(2)))
        if "Metal1" in rects and "Metal2" in rects:
            vias.append(ViaDef(m.group(1), tuple(map(float, rects["Metal1"].split())),
                               tuple(map(float, rects["Metal2"].split()))))
    if not vias:
        raise kit.KitError("the kit's tech LEF defines no Via1")
    return vias


def bias_lines(track_y: dict[str, float] | None = None) -> list[float]:
    """Centre y of every bias line crossing a cell, in N and FS rows alike."""
    ys = (track_y or {"VBN": template.VBN_Y, "VBP": template.VBP_Y}).values()
    return sorted({round(y, 3) for y in ys} | {round(template.ROW_HEIGHT - y, 3) for y in ys})


def pin_reachable(rects: list[tuple[float, float, float, float]], vias: list[ViaDef],
                  lines: list[float]) -> bool:
    """Some Via1 lands inside the pin's Metal1 with its Metal2 pad clear of every line."""
    pin = db.Region()
    for r in rects:
        pin.insert(template.box(*r))
    pin.merge()
    half = template.BIAS_WIDTH / 2
    space = kit.rule("Mn_b")
    frame = pin.bbox().enlarged(template.um(2), template.um(2))
    for v in vias:
        centres = _erode(pin, frame, v.metal1)
        for y in lines:
            # the Metal2 pad [c + y0, c + y1] keeps Mn.b from the line [y - half, y + half];
            # the band is one dbu short each side, so exactly Mn.b is allowed
            lo = template.um(y - half - space - v.metal2[3]) + 1
            hi = template.um(y + half + space - v.metal2[1]) - 1
            centres -= db.Region(db.Box(frame.left, lo, frame.right, hi))
        if not centres.is_empty():
            return True
    return False


def _erode(region: db.Region, frame: db.Box, rect: tuple[float, float, float, float]) -> db.Region:
    """Centres c such that rect + c lies inside region: the frame minus the outside grown by
    the mirrored rect. The rect is taken one dbu smaller each side, so that a pin exactly
    as wide as the via keeps a (two dbu) set of centres instead of a line of zero area."""
    x0, y0, x1, y1 = (template.um(v) for v in rect)
    outside = db.Region(frame.enlarged(template.um(1), template.um(1))) - region
    grown = outside.minkowski_sum(db.Box(-x1 + 1, -y1 + 1, -x0 - 1, -y0 - 1))
    return (db.Region(frame) - grown).merged()


@dataclass
class Access:
    cells: int
    pins: int
    blocked_pins: dict[str, list[str]]          # cell -> signal pins with no landing

    @property
    def blocked_cells(self) -> list[str]:
        return sorted(self.blocked_pins)

    @property
    def n_blocked_pins(self) -> int:
        return sum(len(p) for p in self.blocked_pins.values())


def kit_access(track_y: dict[str, float] | None = None, lef: Path | None = None) -> Access:
    """Every kit stdcell's signal pins against the bias lines at track_y (the template's
    by default)."""
    macros = read_lef(lef or kit.stdcell("lef", "sg13g2_stdcell.lef"))
    vias = via1_defs()
    lines = bias_lines(track_y)
    blocked, n = {}, 0
    for name, m in sorted(macros.items()):
        for pin in m.pins.values():
            if pin.use in ("POWER", "GROUND") or pin.name in template.SUPPLY_PINS:
                continue
            rects = [r for layer, r in pin.rects if layer == "Metal1"]
            if not rects:
                continue
            n += 1
            if not pin_reachable(rects, vias, lines):
                blocked.setdefault(name, []).append(pin.name)
    return Access(len(macros), n, blocked)


def dont_use() -> list[str]:
    """Kit cells kept out of blocks with our cells: a signal pin unreachable under the lines."""
    return kit_access().blocked_cells


def track_study(step: float = template.TRACK_PITCH) -> list[tuple[float, float, int, int]]:
    """Blocked pins and cells for every VBN/VBP pair on the Metal1 track grid that keeps
    the template's order (VBN in the NMOS half, VBP in the PMOS half, clear of the rails)."""
    out = []
    n = round(template.ROW_HEIGHT / step)
    ys = [round(i * step, 3) for i in range(1, n)]
    for vbn in ys:
        for vbp in ys:
            if not vbn < template.NWELL_Y0 < vbp:
                continue
            a = kit_access({"VBN": vbn, "VBP": vbp})
            out.append((vbn, vbp, a.n_blocked_pins, len(a.blocked_cells)))
    return out
