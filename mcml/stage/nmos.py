"""The NMOS half of a one-level stage: tail, differential pair, source strap, input tabs
and output pin bars.

Floorplan (x grows right):
  tail halves: D S D S D ..  | A_P tab | MN1 S D S .. | MN2 .. S | A_N tab
The tail's ng=2 halves share their outer (drain) columns; its middle columns drop to VSS
and its gate bars take a Via1 down onto the VBN track. The pair (gate bar below its Activ)
is split into ng=2 units per side; MN1 and MN2 share their meeting source column. Tail
drains and pair sources rise to Via1s on one Metal2 strap just above the VBN track. Each
gate leaves sideways under its first column and up to its input pin; the drains rise into
one output pin bar per side, from where the loads take them.
"""
from __future__ import annotations

import klayout.db as db

from .. import kit, template as T
from ..devices.geometry import Pen, snap_up
from ..devices.mos import draw_mos, mos_ports
from .sizes import StageSizes, pair_y

# Input tab as wide as its pin just below it: a router's Via1 that lands off-centre on the
# pin and sticks out below it then sits on the tab, not in a notch the LEF cannot show.
# Lower down, by the VSS rail, the stem stays narrower than Metal1's wide-line width (M1.e).
TAB_W = T.PIN_MIN_WIDTH
TAB_STEM_W = 0.295


def cols(ports) -> list[db.DBox]:
    return sorted([*ports["S"], *ports["D"]], key=lambda b: b.left)


def tail_y(tw: float, tl: float, tng: int) -> float:
    """Tail Activ bottom: its gates keep pSD.j from the substrate tap's pSD, and its S/D
    columns keep M1.b from the VSS rail. A short (dogbone) finger's lone column is stretched
    down to the Metal1 minimum area (mcml/devices/mos.py): at the floor alone it would reach
    the rail and short the common source S to VSS (the tail then carries no current)."""
    c = cols(mos_ports("nmos", tw, tl, tng, "top", strap=False, tap=False))
    rail_top = T.VSS_RAIL_Y + T.RAIL_WIDTH / 2
    return snap_up(max(T.NMOS_Y0, T.PSD_TAP_HALF + kit.rule("pSD_j"),
                       rail_top + kit.rule("M1_b") - min(b.bottom for b in c)))


def source_strap() -> tuple[float, float]:
    """(bottom, top) of the Metal2 strap joining tail drains and pair sources (the common
    source S): Mn.b above the VBN track."""
    y = T.VBN_Y + T.BIAS_WIDTH / 2 + kit.rule("Mn_b")
    return y, y + kit.rule("Mn_a")


def gate_tab(pen: Pen, dev: dict, side: int, top: float) -> tuple[float, float]:
    """A gate below its Activ (gate "bottom") led out sideways under the device's outer
    column (side -1: left, +1: right) and up a stem to y = top. Returns the stem's inner
    and outer x."""
    m1a, m1b = kit.rule("M1_a"), kit.rule("M1_b")
    pad_half = kit.rule("V1_a") / 2 + kit.rule("V1_c")
    g = dev["G"][0]
    c = cols(dev)
    edge = c[0].center().x - pad_half if side < 0 else c[-1].center().x + pad_half
    t0 = edge - m1b if side < 0 else edge + m1b
    t1 = t0 - TAB_STEM_W if side < 0 else t0 + TAB_STEM_W
    ext = (c[0].bottom - m1b - m1a, c[0].bottom - m1b)
    pen.box("Metal1", min(g.left, t1) if side < 0 else g.left, ext[0],
            max(g.right, t1) if side > 0 else g.right, ext[1])
    pen.box("Metal1", t0, ext[0], t1, top)
    return t0, t1


def draw_nmos_half(layout: db.Layout, cell: db.Cell, sz: StageSizes,
                   inputs=("A_P", "A_N"), outputs=("Z_N", "Z_P")) -> tuple[dict, dict, tuple]:
    """Tail, pair, their straps and the pins. inputs: the gate nets of MN1, MN2; outputs:
    their drain nets. Returns (pins, first drain column per output, pin band y)."""
    pen = Pen(layout, cell)
    m1a, m1b, v1 = kit.rule("M1_a"), kit.rule("M1_b"), kit.rule("V1_a")
    pad_half = v1 / 2 + kit.rule("V1_c")
    strap = source_strap()
    strap_vc = (strap[0] + strap[1]) / 2

    # --- tail: ng=2 halves side by side sharing outer (drain) columns, gate bar on top ----
    tw, tl, tng = sz.tail
    t_cols = cols(mos_ports("nmos", tw, tl, tng, "top", strap=False, tap=False))
    t_pitch = t_cols[-1].left - t_cols[0].left
    x_t, y_t = 0.20, tail_y(tw, tl, tng)
    drains_x, sources_x, gates = [], [], []
    for h in range(sz.halves):
        p = draw_mos(layout, cell, "nmos", tw, tl, tng, "top", strap=False, tap=False,
                     trans=db.DCplxTrans(x_t + h * t_pitch, y_t))
        c = cols(p)
        drains_x += [c[0], c[2]]
        sources_x.append(c[1])
        gates.append(p["G"][0])
    for col in sources_x:      # middle column: down onto the VSS rail
        pen.box("Metal1", col.left, T.VSS_RAIL_Y, col.right, col.top)
    tail_pads = []
    for col in {round(c.left, 4): c for c in drains_x}.values():
        tail_pads.append(pen.rise_to_via(col, strap_vc))
    for g in gates:            # gate bar -> tab over the first gate -> Via1 onto VBN
        xc = g.left + pad_half
        pen.box("Metal1", xc - pad_half, T.VBN_Y, xc + pad_half, g.top)
        pen.via1(xc, T.VBN_Y)
    tail_pad_right = max(tail_pads) + pad_half

    # --- differential pair: gate bar below; MN1 and MN2 share their meeting source column -
    pw, pl, png = sz.pair
    p_cols = cols(mos_ports("nmos", pw, pl, png, "bottom", strap=False, tap=False))
    p_shift = p_cols[-1].left - p_cols[0].left
    ox = snap_up(tail_pad_right + m1b + T.PIN_MIN_WIDTH + m1b + pad_half - p_cols[0].center().x)
    y_p = pair_y(round(pw / png, 3), pl, png)
    mn = [draw_mos(layout, cell, "nmos", pw, pl, png, "bottom", strap=False, tap=False,
                   trans=db.DCplxTrans(ox + k * p_shift, y_p)) for k in range(2)]
    pair_sources = {round(b.left, 4): b for p in mn for b in p["S"]}.values()
    # short fingers' columns grow up to the Metal1 minimum area: the pins keep M1.b above them
    pin_y0 = max(T.PIN_BAND_Y0, max(c.top for c in pair_sources) + m1b)
    # a Z pin bar raised above the band floor may come over a source column's strap pad
    pad_top = strap_vc + v1 / 2 + kit.rule("V1_c1")
    for k in range(2):
        ds = sorted(mn[k]["D"], key=lambda b: b.left)
        x0 = min(ds[0].center().x - T.PIN_MIN_WIDTH / 2, ds[0].left)
        x1 = max(ds[0].center().x + T.PIN_MIN_WIDTH / 2, ds[-1].right)
        if any(c.center().x + pad_half + m1b > x0 and c.center().x - pad_half - m1b < x1
               for c in pair_sources):
            pin_y0 = max(pin_y0, pad_top + m1b)
    pin_y0 = snap_up(pin_y0)
    pin_y = (pin_y0, round(pin_y0 + T.PIN_MIN_HEIGHT, 3))
    for col in pair_sources:
        pen.rise_to_via(col, strap_vc)
    pen.box("Metal2", min(tail_pads) - pad_half - 0.04, strap[0],
            max(c.center().x for c in pair_sources) + pad_half + 0.04, strap[1])
    pins = {}
    for k, (name, side) in enumerate(((inputs[0], -1), (inputs[1], +1))):
        t0, t1 = gate_tab(pen, mn[k], side, pin_y[1])
        wide = t0 - TAB_W if side < 0 else t0 + TAB_W
        pen.box("Metal1", t0, pin_y[0] - T.PIN_MIN_HEIGHT, wide, pin_y[1])
        far = t0 - T.PIN_MIN_WIDTH if side < 0 else t0 + T.PIN_MIN_WIDTH
        pins[name] = pen.box("Metal1", t0, pin_y[0], far, pin_y[1])
    # drains up into one pin bar per side (a single drain: a pin box centred on it)
    risers = {}
    for k, name in enumerate(outputs):
        ds = sorted(mn[k]["D"], key=lambda b: b.left)
        for d in ds:
            pen.box("Metal1", d.left, d.bottom, d.right, pin_y[1])
        xc = ds[0].center().x
        x0 = min(xc - T.PIN_MIN_WIDTH / 2, ds[0].left)
        x1 = max(xc + T.PIN_MIN_WIDTH / 2, ds[-1].right)
        pins[name] = pen.box("Metal1", x0, pin_y[0], x1, pin_y[1])
        risers[name] = ds[0]
    return pins, risers, pin_y
