"""The differential slice template: every number of it, in one place.

All values are micrometres, relative to the cell origin (lower-left of prBoundary).
The row matches sg13g2_stdcell (CoreSite 0.48 x 3.78, rails and wells where the kit's
cells have them) so that our cells share rows with the kit's and abut them.
Everything else in the project reads these names; docs/template.md is generated here.
"""
from __future__ import annotations

import math

import klayout.db as db

from . import kit

DBU = 0.001                 # um per database unit (the kit's grid is 0.005)

# Row and site
TRACK_PITCH = 0.42          # Metal1 routing pitch the height is counted in
TRACKS = 9
ROW_HEIGHT = TRACKS * TRACK_PITCH   # 3.78, the kit's CoreSite height
SITE_WIDTH = 0.48           # CoreSite width: every cell width is a multiple of it
SLICE_PITCH = SITE_WIDTH    # one slice = one site column; a cell is N slices wide
SITE_NAME = "CoreSite"

# Supply rails: Metal1, full width, centred on the row edges (half in each abutting row)
RAIL_WIDTH = 0.44
VSS_RAIL_Y = 0.0
VDD_RAIL_Y = ROW_HEIGHT

# Taps in every slice, under the rails: Activ strips running the full width
TAP_ACTIV_WIDTH = 0.30      # centred on each rail
TAP_CONT_PITCH = SITE_WIDTH # one contact per slice, at slice centre
# pSD over the substrate tap (centred on VSS) and over the PMOS region
PSD_TAP_HALF = 0.18         # pSD from -0.18 to +0.18 around VSS
PSD_PMOS_Y0 = 1.76
PSD_PMOS_Y1 = 3.60          # NWell tap Activ starts at 3.63: no pSD there (n+ tap)
# pSD beyond the boundary: a lone cell encloses its tap and a lone one-slice cell's tap
# strip still reaches the pSD.k minimum area (0.25 um2 over 2 * PSD_TAP_HALF of height).
PSD_X_OVERHANG = 0.11

# NWell: upper part of the row, overhanging the boundary as the kit's cells do
NWELL_Y0 = 1.75
NWELL_Y1 = ROW_HEIGHT + 0.39   # 4.17
NWELL_X_OVERHANG = 0.24

# Device regions (where the PCells put Activ)
NMOS_Y0 = 0.48              # tap pSD edge (0.18) + pSD.j (0.30): a gate keeps clear of the tap implant
NMOS_Y1 = 1.44              # NWELL_Y0 - NW_d (0.31)
PMOS_Y0 = 2.06              # NWELL_Y0 + NW_c (0.31)
PMOS_Y1 = 3.33              # below the VDD rail's lower edge with Metal1 spacing

# Bias tracks: Metal2, full width, so that abutting slices join them.
# y on the 0.42 Metal2 track grid of the ihp-sg13g2 platform (make_tracks.tcl),
# which stays on grid in flipped rows because ROW_HEIGHT = 9 * 0.42.
BIAS_WIDTH = 0.30
VBN_Y = 2 * TRACK_PITCH     # 0.84: tail-source gate bias, over the NMOS region
VBP_Y = 7 * TRACK_PITCH     # 2.94: triode-load gate bias, over the PMOS region
BIAS_PITCH = VBP_Y - VBN_Y  # 2.10

# Signal pins: Metal1, inside the band between the bias tracks. The router reaches a pin
# only through a Via1 dropped from a vertical Metal2 track: the cell's own Metal1 (OBS in
# the LEF, shape by shape) crowds each pin, and the bias tracks
# block vertical Metal2 above and below, so no Metal1 track (0.48 in y) reaches a pin from
# outside; the pin itself must hold the Via1's Metal1 landing (cut V1.a with V1.c on the
# two sides across the track and V1.c1 along it, the kit's Via1_YX) centred on a Metal2
# track. The platform's make_tracks.tcl lays those tracks at pitch METAL2_TRACK_PITCH,
# offset 0, from the die origin; a cell sits on the SITE_WIDTH grid, so the tracks cross
# it at any of the phases in TRACK_PHASES. A pin PIN_MIN_WIDTH wide holds a landing at
# every phase (and mirrored: the cell width is on the same grid).
METAL2_TRACK_PITCH = 0.42   # vertical Metal2 tracks (make_tracks.tcl: -x_pitch 0.42, offset 0)
# From the pin the router steps up through a Via2 to a horizontal Metal3 track; the cell's
# internal Metal2 leaves that Via2 a window shorter than the platform's Metal3 pitch
# (-y_pitch 0.48 from the die origin, which crosses the 3.78 um rows at eight phases), so
# a block lays its own horizontal tracks on the row grid (mcml/block/make_tracks.tcl):
# the tech LEF's pitch, offset half a pitch from each row edge, the same in N and FS rows
# (ROW_HEIGHT is 9 pitches). Every pin must reach a Metal3 one (mcml/template_check.py).
# Metal1 too: the router's Via1 access points sit on its tracks, and on the row grid they
# keep the Metal2 pad of a kit pin's Via1 Mn_b from the bias lines.
ROW_GRID_TRACK_LAYERS = "Metal1 Metal3"
METAL3_TRACK_PITCH = TRACK_PITCH        # 0.42, the tech LEF's Metal1 and Metal3 PITCH
METAL3_TRACK_OFFSET = TRACK_PITCH / 2   # 0.21 above a row's lower edge
V2_PAD_W = round(kit.rule("Vn_a") + 2 * kit.rule("Mn_c"), 3)    # a Via1 or Via2 Metal2 pad,
V2_PAD_H = round(kit.rule("Vn_a") + 2 * kit.rule("Mn_c1"), 3)   # across and along the stub
V1_LANDING_W = round(kit.rule("V1_a") + 2 * kit.rule("V1_c"), 3)    # across the track
V1_LANDING_H = round(kit.rule("V1_a") + 2 * kit.rule("V1_c1"), 3)   # along the track
TRACK_PHASE_STEP = round(math.gcd(round(SITE_WIDTH / DBU), round(METAL2_TRACK_PITCH / DBU)) * DBU, 3)
TRACK_PHASES = round(METAL2_TRACK_PITCH / TRACK_PHASE_STEP)   # 0.00, 0.06, ... 0.36
PIN_BAND_Y0 = round(VBN_Y + BIAS_WIDTH / 2 + kit.rule("Mn_b"), 3)   # the Via1's Metal2 pad
PIN_BAND_Y1 = round(VBP_Y - BIAS_WIDTH / 2 - kit.rule("Mn_b"), 3)   # keeps Mn.b from the bias
PIN_MIN_WIDTH = round(METAL2_TRACK_PITCH + V1_LANDING_W, 3)   # 0.63
PIN_MIN_HEIGHT = V1_LANDING_H                                 # 0.29

SUPPLY_PINS = ("VDD", "VSS")
BIAS_PINS = ("VBN", "VBP")


def um(value: float) -> int:
    return int(round(value / DBU))


def box(x0: float, y0: float, x1: float, y1: float) -> db.Box:
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def cell_width(slices: int) -> float:
    if slices < 1:
        raise ValueError("a cell is at least one slice wide")
    return round(slices * SLICE_PITCH, 6)


def label(cell: db.Cell, layout: db.Layout, metal: str, name: str, shape: db.Box) -> None:
    """A pin as the kit draws it: .pin shape for Magic, .text label for KLayout LVS."""
    cell.shapes(layout.layer(*kit.layer(f"{metal}.pin"))).insert(shape)
    centre = shape.center()
    cell.shapes(layout.layer(*kit.layer(f"{metal}.text"))).insert(
        db.Text(name, db.Trans(centre.x, centre.y)))


def draw_frame(layout: db.Layout, cell: db.Cell, slices: int, bias: bool = True) -> None:
    """Boundary, rails, taps, wells, pSD and (optionally) the VBN/VBP tracks of a cell."""
    w = cell_width(slices)
    L = lambda name: layout.layer(*kit.layer(name))
    cell.shapes(L("prBoundary.boundary")).insert(box(0, 0, w, ROW_HEIGHT))
    for y, net in ((VSS_RAIL_Y, "VSS"), (VDD_RAIL_Y, "VDD")):
        rail = box(0, y - RAIL_WIDTH / 2, w, y + RAIL_WIDTH / 2)
        cell.shapes(L("Metal1")).insert(rail)
        label(cell, layout, "Metal1", net, rail)
        cell.shapes(L("Activ")).insert(box(0, y - TAP_ACTIV_WIDTH / 2, w, y + TAP_ACTIV_WIDTH / 2))
        c = kit.rule("Cnt_a")
        for i in range(slices):
            xc = (i + 0.5) * SLICE_PITCH
            cell.shapes(L("Cont")).insert(box(xc - c / 2, y - c / 2, xc + c / 2, y + c / 2))
    cell.shapes(L("pSD")).insert(box(-PSD_X_OVERHANG, -PSD_TAP_HALF, w + PSD_X_OVERHANG, PSD_TAP_HALF))
    # The PMOS band's pSD runs the full width, as in the kit's cells: an implant edge inside
    # a cell would sit closer than pSD.b to a neighbour's overhanging pSD.
    cell.shapes(L("pSD")).insert(box(-PSD_X_OVERHANG, PSD_PMOS_Y0, w + PSD_X_OVERHANG, PSD_PMOS_Y1))
    cell.shapes(L("NWell")).insert(box(-NWELL_X_OVERHANG, NWELL_Y0, w + NWELL_X_OVERHANG, NWELL_Y1))
    if bias:
        for y, net in ((VBN_Y, "VBN"), (VBP_Y, "VBP")):
            track = box(0, y - BIAS_WIDTH / 2, w, y + BIAS_WIDTH / 2)
            cell.shapes(L("Metal2")).insert(track)
            label(cell, layout, "Metal2", net, track)


def numbers() -> dict[str, float | int | str]:
    """Every template number by name (for docs/template.md and for checks)."""
    return {k: v for k, v in globals().items()
            if k.isupper() and isinstance(v, (int, float, str)) and not k.startswith("_")}


def markdown() -> str:
    rows = "\n".join(f"| `{k}` | {round(v, 4) if isinstance(v, float) else v} |"
                     for k, v in numbers().items())
    doc = (__doc__ or "").strip()
    return f"""# The differential slice template

Generated by `python -m mcml.template` from mcml/template.py; a test fails if the two differ.

{doc}

## Numbers (um unless stated)

| name | value |
|---|---|
{rows}

## How a cell uses it
- A cell is `N` slices of `SLICE_PITCH` wide and `ROW_HEIGHT` tall; prBoundary is the outline.
- VSS and VDD are Metal1 rails of `RAIL_WIDTH`, centred on y = 0 and y = `ROW_HEIGHT`, full width.
- Every slice carries a substrate tap (Activ + pSD + Cont under VSS) and an NWell tap
  (Activ + Cont inside NWell, no pSD, under VDD): no separate tap cell is needed.
- NWell spans `NWELL_Y0` to `NWELL_Y1`; pSD covers the PMOS band `PSD_PMOS_Y0` to
  `PSD_PMOS_Y1` over the full width (the frame draws it) and the substrate tap. These match sg13g2_stdcell, so wells and implants
  merge with the kit's cells in the same row.
- VBN (tail bias) and VBP (load bias) are Metal2 tracks of `BIAS_WIDTH` at `VBN_Y` and
  `VBP_Y`, running the full width: abutting cells join them, never on a rail. A cell
  that uses no bias still carries both tracks so the line continues through it.
- In a placed block the bias lines come from the power grid, not from abutment or the
  router: the block flow (mcml/block/pdn.tcl) makes VBN and VBP secondary supply nets of
  the core and pdngen draws one Metal2 line per row on each track (the y mirrored in FS
  rows), strapped on Metal4 to a ring that carries the ports; the cells' own tracks lie
  under those lines. Routed as ordinary nets, the router took the abutting cells'
  full-width pins for separate pieces and left them "not visited" (DRT-0206). Kit cells
  whose pins no Via1 reaches under the lines are kept out (mcml/block/kit_access.py).
- Signal pins are Metal1, between `PIN_BAND_Y0` and `PIN_BAND_Y1` (`Mn_b` from the bias
  tracks, so the Via1's Metal2 pad clears them), at least `PIN_MIN_WIDTH` x
  `PIN_MIN_HEIGHT`. That is one Via1 Metal1 landing (`V1_LANDING_W` across the track,
  `V1_LANDING_H` along it, from V1.a, V1.c and V1.c1) plus one Metal2 track pitch
  (`METAL2_TRACK_PITCH`, offset 0 in the platform's make_tracks.tcl), so a landing sits
  on some track at each of the `TRACK_PHASES` phases (steps of `TRACK_PHASE_STEP`) that
  the site grid gives the tracks against the cell, mirrored or not; mcml/template_check.py
  checks the landing itself, not only the size, and that no internal Metal2 comes within
  `Mn_b` of a pin (the LEF states internal Metal2 as obstruction shape by shape, so the
  landing's Metal2 pad must be free). Metal1 tracks (0.48 in y) give no access: the
  cell's own Metal1 crowds each pin. So a
  router reaches a pin with a Via1 onto it, a short vertical Metal2 stub in the band and a
  Via2 up to Metal3 (horizontal). A block lays the tracks of `ROW_GRID_TRACK_LAYERS` on
  the row grid (`METAL3_TRACK_PITCH`, `METAL3_TRACK_OFFSET` above each row edge, the same
  in N and FS rows; mcml/block/make_tracks.tcl); the check asks that at every Metal2 phase, mirrored
  or not, and in N and FS rows, some landing's stub (`V2_PAD_W` wide, a `V2_PAD_H` pad at
  each end) reaches a Metal3 track keeping `Mn_b` from internal Metal2 and the bias
  tracks. With the platform's own Metal3 tracks (0.48 from the die origin) a pin boxed in
  by internal Metal2 misses them at some of the eight row phases.
"""


if __name__ == "__main__":
    print(markdown(), end="")
