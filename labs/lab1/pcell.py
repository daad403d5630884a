"""Lab 1 reference: MCML buffer with triode sg13_lv_pmos loads, in the slice template.

Parameters are design targets (i_ss, swing, nm); mcml/sizing.py turns them into device
sizes (000_09eb028cc732efb4.txt, eqs. 1, 3-4, 10, 12) and this file draws them with the
project's device generators (mcml/devices/mos.py) and wires them.

Floorplan (x grows right):
  NMOS row  | tail: two ng=2 halves, columns D S D S D  | A_P tab | MN1 S D S | MN2 S D S | A_N tab
  PMOS row  |                                            |  MP1 (over MN1 D) | VBP tab | MP2 (mirrored) |
The tail's outer columns and the pair's outer (source) columns meet on a Metal2 strap in
the pin band, just above the VBN track; the tail's middle columns drop to VSS. The pair's
gates sit below their Activ, so their drains rise straight to the loads' drains (Z_N, Z_P)
and each gate leaves sideways and up to its pin (A_P, A_N). The loads' gates sit above their
Activ and join one bar that drops to the VBP track; their sources jog out and up to VDD.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from mcml import kit, sizing, template as T               # noqa: E402
from mcml.devices.geometry import Pen, snap_up                  # noqa: E402
from mcml.devices.mos import draw_mos, mos_ports           # noqa: E402

CELL = "mcml_buf_pmos_1"
PAIR_NG = 2           # one shared source column between two gates: drains in the middle
TAIL_HALVES = 2       # two ng=2 tail halves share their outer (drain) columns
# Signal pins: one Via1 landing tall (template PIN_MIN_HEIGHT), starting M1.b above the
# source strap's Via1 pads (strap at the band's bottom: 1.30 centre + 0.145 pad + 0.18).
PIN_Y = (1.65, round(1.65 + T.PIN_MIN_HEIGHT, 3))


def _rail_space() -> float:
    """Metal1 space to a rail: the rails are wide, so long runs need M1.e, not M1.b."""
    return kit.rule("M1_e")


def _pair_fits(wf: float, l: float) -> bool:
    """Pair (gate below) with Activ top at NMOS_Y1: its gate metal and the Metal1 that leaves
    it sideways under the first column keep M1.b / M1.e from the VSS rail."""
    p = mos_ports("nmos", wf * PAIR_NG, l, PAIR_NG, "bottom", strap=False, tap=False)
    y0 = T.NMOS_Y1 - wf
    g, col = p["G"][0], p["S"][0]
    rail_top = T.VSS_RAIL_Y + T.RAIL_WIDTH / 2
    ext_top = y0 + col.bottom - kit.rule("M1_b")
    return (y0 + g.bottom >= rail_top + kit.rule("M1_b") - 1e-9
            and ext_top - kit.rule("M1_a") >= rail_top + _rail_space() - 1e-9)


def _load_fits(wf: float, l: float) -> bool:
    """Load (gate above) with Activ bottom at PMOS_Y0: the long shared gate bar keeps M1.e
    from the VDD rail."""
    g = mos_ports("pmos", wf, l, 1, "top", strap=False, tap=False)["G"][0]
    return T.PMOS_Y0 + g.top <= T.VDD_RAIL_Y - T.RAIL_WIDTH / 2 - _rail_space() + 1e-9


def _fit_finger(wf: float, l: float, fits) -> float:
    """The sized finger width, or the widest on-grid one that the row height allows."""
    g = sizing.GRID
    while not fits(wf, l):
        wf = round(wf - g, 3)
        if wf < sizing.CHOICES.w_min:
            raise ValueError("the slice rows are too short for this device")
    return wf


def layout_sizes(i_ss: float, swing: float, nm: float) -> dict:
    """Drawn sizes (w total, l, ng): the sizing result with fingers on the grid, trimmed
    where the row height cannot hold the sized finger (the datasheet notes by how much)."""
    s = sizing.size_stage(i_ss, swing, nm)
    pair_f = _fit_finger(snap_up(s.w_n / PAIR_NG), s.l_n, _pair_fits)
    tail_f = snap_up(s.w_tail / (2 * TAIL_HALVES))
    load_f = _fit_finger(s.w_p, s.l_p, _load_fits)
    return {"pair": (round(pair_f * PAIR_NG, 3), s.l_n, PAIR_NG),
            "tail": (round(tail_f * 2, 3), s.l_tail, 2),          # per half
            "load": (load_f, s.l_p, 1)}


def _one(ports, key, i=0) -> db.DBox:
    return ports[key][i]


def draw(layout: db.Layout, cell: db.Cell, i_ss: float, swing: float, nm: float) -> dict:
    sz = layout_sizes(i_ss, swing, nm)
    pen = Pen(layout, cell)
    m1b = kit.rule("M1_b")
    v1 = kit.rule("V1_a")
    strap_y = T.VBN_Y + T.BIAS_WIDTH / 2 + kit.rule("Mn_b")   # Metal2 source strap bottom
    strap = (strap_y, strap_y + kit.rule("Mn_a"))
    strap_vc = (strap[0] + strap[1]) / 2

    # --- tail: halves side by side, each columns D S D, gate bar on top --------------------
    tw, tl, tng = sz["tail"]
    tp = mos_ports("nmos", tw, tl, tng, "top", strap=False, tap=False)
    t_cols = sorted([*tp["S"], *tp["D"]], key=lambda b: b.left)   # x order: D S D
    t_pitch = t_cols[-1].left - t_cols[0].left                  # halves share an outer column
    x_t, y_t = 0.20, T.NMOS_Y0   # NMOS_Y0 keeps pSD.j from the tap's pSD
    drains_x, sources_x, gates = [], [], []
    for h in range(TAIL_HALVES):
        x0 = x_t + h * t_pitch
        p = draw_mos(layout, cell, "nmos", tw, tl, tng, "top", strap=False, tap=False,
                     trans=db.DCplxTrans(x0, y_t))
        cols = sorted([*p["S"], *p["D"]], key=lambda b: b.left)
        drains_x += [cols[0], cols[2]]
        sources_x.append(cols[1])
        gates.append(_one(p, "G"))
    for col in sources_x:      # middle column: down onto the VSS rail
        pen.box("Metal1", col.left, T.VSS_RAIL_Y, col.right, col.top)
    tail_pads = []
    for col in {round(c.left, 4): c for c in drains_x}.values():   # shared columns once
        tail_pads.append(pen.rise_to_via(col, strap_vc))
    for g in gates:            # gate bar -> tab over the first gate -> Via1 onto VBN
        xc = g.left + v1 / 2 + kit.rule("V1_c")     # over the first gate, clear of the columns
        pen.box("Metal1", xc - v1 / 2 - kit.rule("V1_c"), T.VBN_Y, xc + v1 / 2 + kit.rule("V1_c"),
                g.top)
        pen.via1(xc, T.VBN_Y)
    tail_pad_right = max(tail_pads) + v1 / 2 + kit.rule("V1_c")

    # --- differential pair: gate bar below, shared Activ S D S D S -------------------------
    pw, pl, png = sz["pair"]
    pp = mos_ports("nmos", pw, pl, png, "bottom", strap=False, tap=False)
    g_own = _one(pp, "G")
    p_cols = sorted([*pp["S"], *pp["D"]], key=lambda b: b.left)
    p_shift = p_cols[-1].left - p_cols[0].left                  # MN2 shares MN1's last column
    pad_half = v1 / 2 + kit.rule("V1_c")
    # The gate tab is as wide as its pin: a router's Via1 that lands off-centre on the pin
    # (on a Metal1 track) and sticks out below it then sits on the tab, not in a notch
    # beside it that the LEF cannot show (Magic hides same-net Metal1 near a pin).
    tab_w = T.PIN_MIN_WIDTH
    # A_P tab left of MN1's first column, Metal1 spacing from that column's via pad
    # A_P pin (PIN_MIN_WIDTH, left of its tab) keeps M1 spacing from the tail's last pad
    ox = snap_up(tail_pad_right + m1b + T.PIN_MIN_WIDTH + m1b + pad_half - p_cols[0].center().x)
    y_p = round(T.NMOS_Y1 - pw / png, 3)                        # Activ top at NMOS_Y1
    mn = []
    for k in range(2):
        p = draw_mos(layout, cell, "nmos", pw, pl, png, "bottom", strap=False, tap=False,
                     trans=db.DCplxTrans(ox + k * p_shift, y_p))
        mn.append(p)
    pair_sources = {round(b.left, 4): b for p in mn for b in p["S"]}.values()
    for col in pair_sources:
        pen.rise_to_via(col, strap_vc)
    pen.box("Metal2", min(tail_pads) - pad_half - 0.04, strap[0],
            max(c.center().x for c in pair_sources) + pad_half + 0.04, strap[1])
    # gates out sideways below the columns, then up to their pins
    pins = {}
    for k, (name, side) in enumerate((("A_P", -1), ("A_N", +1))):
        g = _one(mn[k], "G")
        cols = sorted([*mn[k]["S"], *mn[k]["D"]], key=lambda b: b.left)
        edge = cols[0].center().x - pad_half if side < 0 else cols[-1].center().x + pad_half
        t0 = edge - m1b if side < 0 else edge + m1b
        t1 = t0 - tab_w if side < 0 else t0 + tab_w
        # the run under the first column sits M1.b below it and M1.e above the rail
        col_bottom = cols[0].bottom
        ext = (col_bottom - m1b - kit.rule("M1_a"), col_bottom - m1b)
        pen.box("Metal1", min(g.left, t1) if side < 0 else g.left, ext[0],
                max(g.right, t1) if side > 0 else g.right, ext[1])
        pen.box("Metal1", t0, ext[0], t1, PIN_Y[1])
        far = t0 - T.PIN_MIN_WIDTH if side < 0 else t0 + T.PIN_MIN_WIDTH
        pins[name] = pen.box("Metal1", t0, PIN_Y[0], far, PIN_Y[1])

    # --- loads: MP1 over MN1's drain, MP2 mirrored over MN2's drain, one gate bar ---------
    lw, ll, lng = sz["load"]
    lp = mos_ports("pmos", lw, ll, lng, "top", strap=False, tap=False)
    l_d, l_s, l_g = _one(lp, "D"), _one(lp, "S"), _one(lp, "G")
    y_l = T.PMOS_Y0
    d1, d2 = _one(mn[0], "D"), _one(mn[1], "D")
    x1 = d1.left - l_d.left
    flip_x = d2.left + l_d.right              # x -> flip_x - x puts MP2's drain on MN2's
    axis = (d1.right + d2.left) / 2           # the VBP tab, midway between the drains
    mp = [draw_mos(layout, cell, "pmos", lw, ll, lng, "top", strap=False, tap=False,
                   trans=db.DCplxTrans(x1, y_l)),
          draw_mos(layout, cell, "pmos", lw, ll, lng, "top", strap=False, tap=False,
                   trans=db.DCplxTrans(1, 180, True, flip_x, y_l))]
    g1, g2 = _one(mp[0], "G"), _one(mp[1], "G")
    # one pSD over both loads: two would sit closer than pSD.b
    psd = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("pSD")))).bbox()
    pen.box("pSD", psd.left * T.DBU, T.PMOS_Y0 - kit.rule("pSD_i"), psd.right * T.DBU,
            T.PMOS_Y0 + lw + kit.rule("pSD_i"))
    pen.box("Metal1", min(g1.left, g2.left), g1.bottom, max(g1.right, g2.right), g1.top)
    pen.box("Metal1", axis - pad_half, T.VBP_Y, axis + pad_half, g1.top)
    pen.via1(axis, T.VBP_Y)
    for k, side in ((0, -1), (1, +1)):        # sources jog outwards and up to VDD
        s = _one(mp[k], "S")
        g = _one(mp[k], "G")
        outer = (g.left - m1b - 0.16) if side < 0 else (g.right + m1b + 0.16)
        x_in = s.right if side < 0 else s.left
        pen.box("Metal1", outer, s.bottom, x_in, s.top)
        edge = outer + 0.16 if side < 0 else outer - 0.16
        pen.box("Metal1", outer, s.bottom, edge, T.VDD_RAIL_Y)
    for k, name in ((0, "Z_N"), (1, "Z_P")):  # pair drain straight up to the load drain
        dn, dp = _one(mn[k], "D"), _one(mp[k], "D")
        pen.box("Metal1", dn.left, dn.bottom, dn.right, dp.top)
        xc = dn.center().x
        pins[name] = pen.box("Metal1", xc - T.PIN_MIN_WIDTH / 2, PIN_Y[0],
                             xc + T.PIN_MIN_WIDTH / 2, PIN_Y[1])

    right = max(b.right for b in pins.values()) * T.DBU
    slices = math.ceil((right + 0.10) / T.SLICE_PITCH - 1e-9)
    T.draw_frame(layout, cell, slices)
    for name, b in pins.items():
        T.label(cell, layout, "Metal1", name, b)
    return sz


def build(layout: db.Layout, name: str = CELL, i_ss: float = 50e-6, swing: float = 0.35,
          nm: float = 0.10, **_ignored) -> db.Cell:
    """The reference cell as plain geometry (no PCell machinery needed)."""
    cell = layout.create_cell(name)
    draw(layout, cell, i_ss, swing, nm)
    return cell


class McmlBufPmos(db.PCellDeclarationHelper):
    """mcml_buf_pmos: an MCML buffer sized from design targets."""

    def __init__(self):
        super().__init__()
        self.param("i_ss", self.TypeDouble, "Tail current I_SS (A)", default=50e-6)
        self.param("swing", self.TypeDouble, "Single-ended swing (V)", default=0.35)
        self.param("nm", self.TypeDouble, "Noise margin (V)", default=0.10)

    def display_text_impl(self):
        return f"mcml_buf_pmos(I_SS={self.i_ss * 1e6:g}u, swing={self.swing:g}, NM={self.nm:g})"

    def produce_impl(self):
        draw(self.layout, self.cell, self.i_ss, self.swing, self.nm)
