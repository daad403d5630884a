"""Two-level series-gated MCML stage in the slice template (AND2 family today).

Circuit: a tail on VBN (two ng=2 halves) feeds the common source S of a lower pair; its
left device drains onto X1, its right device onto X2. X1 feeds an upper pair whose drains
are the outputs; X2 is wired straight to one output ("direct" slot). Two triode
sg13_lv_pmos loads on VBP sit on the outputs. Sizes: mcml.sizing.size_stage, drawn as
labs/lab1/pcell.py draws the buffer (see drawn_sizes).

Floorplan (x grows right):
  NMOS row | tail halves | g_lo_l tab | L: S X1 S X2 S | g_lo_r tab | g_up_l tab | U: X1 Za X1 Zb X1 | g_up_r tab
  PMOS row |                          MP_a (D over L's X2 column)  ...  MP_b (D over U's Zb)
Wiring, Metal2 in the band between the bias tracks (three horizontal tracks fit there):
  LO  (just above VBN): S, tail drains to L's sources (as lab 1's source strap)
  MID (one Mn_b above LO): X1, L's left drain to U's sources
  HI  stays free: a pin whose Via1 landing would touch MID sits high in the band instead.
Metal1: U's left drain Za joins L's X2 column (the direct slot) by a run just above the
high pins, below the loads' shared gate bar; each other drain rises straight into its load.
Pins: Metal1, PIN_MIN_WIDTH x PIN_MIN_HEIGHT; "low" at lab 1's height where MID is absent,
"high" at the top of the pin band where MID passes below (its landing clears MID by Mn_b).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit, sizing, template as T
from ..devices.geometry import Pen, snap_up
from ..devices.mos import draw_mos, mos_ports

PAIR_NG = 2           # each input device: one shared source column between two gates
TAIL_HALVES = 2       # two ng=2 tail halves share their outer (drain) columns


@dataclass(frozen=True)
class Pair:
    """An upper pair on X1: gate and drain net of its left and of its right device."""
    gates: tuple[str, str]
    drains: tuple[str, str]


@dataclass(frozen=True)
class Direct:
    """X2 wired straight to one output net."""
    net: str


# --- sizes: the lab 1 buffer's devices, drawn the same way -------------------------------
def _pair_fits(wf: float, l: float) -> bool:
    p = mos_ports("nmos", wf * PAIR_NG, l, PAIR_NG, "bottom", strap=False, tap=False)
    y0 = T.NMOS_Y1 - wf
    g, col = p["G"][0], p["S"][0]
    rail_top = T.VSS_RAIL_Y + T.RAIL_WIDTH / 2
    ext_top = y0 + col.bottom - kit.rule("M1_b")
    return (y0 + g.bottom >= rail_top + kit.rule("M1_b") - 1e-9
            and ext_top - kit.rule("M1_a") >= rail_top + kit.rule("M1_e") - 1e-9)


def _load_fits(wf: float, l: float) -> bool:
    g = mos_ports("pmos", wf, l, 1, "top", strap=False, tap=False)["G"][0]
    return T.PMOS_Y0 + g.top <= T.VDD_RAIL_Y - T.RAIL_WIDTH / 2 - kit.rule("M1_e") + 1e-9


def _fit_finger(wf: float, l: float, fits) -> float:
    while not fits(wf, l):
        wf = round(wf - sizing.GRID, 3)
        if wf < sizing.CHOICES.w_min:
            raise ValueError("the slice rows are too short for this device")
    return wf


def drawn_sizes(i_ss: float = 50e-6, swing: float = 0.35, nm: float = 0.10) -> dict:
    """(W total, L, ng) per device kind as drawn: 'pair' for every lower and upper device,
    'tail' per half (TAIL_HALVES of them), 'load' per load. Benches read these."""
    s = sizing.size_stage(i_ss, swing, nm)
    pair_f = _fit_finger(snap_up(s.w_n / PAIR_NG), s.l_n, _pair_fits)
    tail_f = snap_up(s.w_tail / (2 * TAIL_HALVES))
    load_f = _fit_finger(s.w_p, s.l_p, _load_fits)
    return {"pair": (round(pair_f * PAIR_NG, 3), s.l_n, PAIR_NG),
            "tail": (round(tail_f * 2, 3), s.l_tail, 2),
            "load": (load_f, s.l_p, 1),
            "halves": TAIL_HALVES}


# --- drawing -------------------------------------------------------------------------
def _cols(p: dict) -> list[db.DBox]:
    return sorted([*p["S"], *p["D"]], key=lambda b: b.left)


def draw_series(layout: db.Layout, cell: db.Cell, lower: tuple[str, str],
                slots: tuple, sz: dict | None = None) -> dict:
    """Draw the stage; lower = gate nets of the lower pair's (X1, X2) devices; slots =
    (what hangs on X1, what hangs on X2). Returns the drawn sizes."""
    up, direct = slots
    if not (isinstance(up, Pair) and isinstance(direct, Direct)):
        raise NotImplementedError("this floorplan draws one upper pair on X1 and X2 direct")
    if direct.net != up.drains[0]:
        raise ValueError("the direct slot must join the upper pair's left drain (Metal1 run)")
    sz = sz or drawn_sizes()
    pen = Pen(layout, cell)
    m1a, m1b, m1e = kit.rule("M1_a"), kit.rule("M1_b"), kit.rule("M1_e")
    v1 = kit.rule("V1_a")
    pad_half = v1 / 2 + kit.rule("V1_c")            # Via1's Metal1 pad, half width
    m2_pad_half = v1 / 2 + kit.rule("Mn_c1")        # Via1's Metal2 pad, half width
    lo_y = T.VBN_Y + T.BIAS_WIDTH / 2 + kit.rule("Mn_b")
    lo = (lo_y, lo_y + kit.rule("Mn_a"))
    lo_vc = sum(lo) / 2
    mid = (lo[1] + kit.rule("Mn_b"), lo[1] + kit.rule("Mn_b") + kit.rule("Mn_a"))
    mid_vc = sum(mid) / 2
    # low pin: M1.b above the LO via pads (as lab 1); high pin: top of the band
    pin_low = (1.65, round(1.65 + T.PIN_MIN_HEIGHT, 3))
    pin_high = (round(T.PIN_BAND_Y1 - T.PIN_MIN_HEIGHT, 3), T.PIN_BAND_Y1)
    assert pin_high[0] - mid[1] >= kit.rule("Mn_b") - 1e-9   # a high landing clears MID
    run_y = (pin_high[1] + m1e, pin_high[1] + m1e + m1a)     # the Metal1 direct-slot run
    pins: dict[str, db.Box] = {}

    # --- tail: as lab 1 ------------------------------------------------------------------
    tw, tl, tng = sz["tail"]
    tp = mos_ports("nmos", tw, tl, tng, "top", strap=False, tap=False)
    t_cols = _cols(tp)
    t_pitch = t_cols[-1].left - t_cols[0].left
    drains_x, sources_x, gates = [], [], []
    for h in range(sz["halves"]):
        p = draw_mos(layout, cell, "nmos", tw, tl, tng, "top", strap=False, tap=False,
                     trans=db.DCplxTrans(0.20 + h * t_pitch, T.NMOS_Y0))
        cols = _cols(p)
        drains_x += [cols[0], cols[2]]
        sources_x.append(cols[1])
        gates.append(p["G"][0])
    for col in sources_x:
        pen.box("Metal1", col.left, T.VSS_RAIL_Y, col.right, col.top)
    tail_pads = [pen.rise_to_via(col, lo_vc)
                 for col in {round(c.left, 4): c for c in drains_x}.values()]
    for g in gates:
        xc = g.left + v1 / 2 + kit.rule("V1_c")
        pen.box("Metal1", xc - pad_half, T.VBN_Y, xc + pad_half, g.top)
        pen.via1(xc, T.VBN_Y)
    tail_pad_right = max(tail_pads) + pad_half

    # --- pairs -----------------------------------------------------------------------------
    pw, pl, png = sz["pair"]
    pp = mos_ports("nmos", pw, pl, png, "bottom", strap=False, tap=False)
    p_cols = _cols(pp)
    p_shift = p_cols[-1].left - p_cols[0].left
    y_p = round(T.NMOS_Y1 - pw / png, 3)
    c0 = p_cols[0].center().x
    tab_w = T.PIN_MIN_WIDTH

    def pair_at(ox: float) -> tuple[list[dict], list[db.DBox]]:
        devs = [draw_mos(layout, cell, "nmos", pw, pl, png, "bottom", strap=False, tap=False,
                         trans=db.DCplxTrans(ox + k * p_shift, y_p)) for k in range(2)]
        cols = sorted({round(b.left, 4): b for d in devs for b in _cols(d)}.values(),
                      key=lambda b: b.left)
        return devs, cols

    def tab(dev: dict, side: int, gap: float, pin_y: tuple, name: str) -> db.Box:
        """Gate out sideways under the device's outer column, then a tab up to its pin."""
        g = dev["G"][0]
        cols = _cols(dev)
        edge = cols[0].center().x - pad_half if side < 0 else cols[-1].center().x + pad_half
        t0 = edge - gap if side < 0 else edge + gap
        t1 = t0 - tab_w if side < 0 else t0 + tab_w
        ext = (cols[0].bottom - m1b - m1a, cols[0].bottom - m1b)
        pen.box("Metal1", min(g.left, t1) if side < 0 else g.left, ext[0],
                max(g.right, t1) if side > 0 else g.right, ext[1])
        pen.box("Metal1", t0, ext[0], t1, pin_y[1])
        pins[name] = pen.box("Metal1", t0, pin_y[0], t1, pin_y[1])
        return pins[name]

    # lower pair L: left tab low (no MID there), right tab high (MID passes below it)
    ox_l = snap_up(tail_pad_right + m1b + tab_w + m1e + pad_half - c0)
    low_devs, L = pair_at(ox_l)
    tab(low_devs[0], -1, m1e, pin_low, lower[0])
    right_l = tab(low_devs[1], +1, m1e, pin_high, lower[1])
    # upper pair U: its left tab (high) M1.e right of L's right tab
    ox_u = snap_up(right_l.right * T.DBU + m1e + tab_w + m1e + pad_half - c0)
    up_devs, U = pair_at(ox_u)
    tab(up_devs[0], -1, m1e, pin_high, up.gates[0])
    # the right tab is low: its landing keeps Mn_b from MID's last pad
    tab(up_devs[1], +1, max(m1e, m2_pad_half + kit.rule("Mn_b") - pad_half), pin_low,
        up.gates[1])

    # S on LO: tail drains and L's sources
    for col in (L[0], L[2], L[4]):
        pen.rise_to_via(col, lo_vc)
    pen.box("Metal2", min(tail_pads) - m2_pad_half, lo[0], L[4].center().x + m2_pad_half, lo[1])
    # X1 on MID: L's left drain and U's sources
    for col in (L[1], U[0], U[2], U[4]):
        pen.rise_to_via(col, mid_vc)
    pen.box("Metal2", L[1].center().x - m2_pad_half, mid[0], U[4].center().x + m2_pad_half, mid[1])

    # --- loads: MP_a's drain on L's X2 column, MP_b's (mirrored) on U's right drain ----------
    lw, ll, lng = sz["load"]
    lp = mos_ports("pmos", lw, ll, lng, "top", strap=False, tap=False)
    l_d = lp["D"][0]
    da, db_ = L[3], U[3]
    mp = [draw_mos(layout, cell, "pmos", lw, ll, lng, "top", strap=False, tap=False,
                   trans=db.DCplxTrans(da.left - l_d.left, T.PMOS_Y0)),
          draw_mos(layout, cell, "pmos", lw, ll, lng, "top", strap=False, tap=False,
                   trans=db.DCplxTrans(1, 180, True, db_.left + l_d.right, T.PMOS_Y0))]
    ga, gb = mp[0]["G"][0], mp[1]["G"][0]
    psd = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("pSD")))).bbox()
    pen.box("pSD", psd.left * T.DBU, T.PMOS_Y0 - kit.rule("pSD_i"), psd.right * T.DBU,
            T.PMOS_Y0 + lw + kit.rule("pSD_i"))
    pen.box("Metal1", ga.left, ga.bottom, gb.right, ga.top)       # shared gate bar
    axis = U[2].center().x                                       # VBP tab between U's drains
    pen.box("Metal1", axis - pad_half, T.VBP_Y, axis + pad_half, ga.top)
    pen.via1(axis, T.VBP_Y)
    outer_right = 0.0
    for k, side in ((0, -1), (1, +1)):                           # sources out and up to VDD
        s, g = mp[k]["S"][0], mp[k]["G"][0]
        outer = (g.left - m1b - m1a) if side < 0 else (g.right + m1b + m1a)
        pen.box("Metal1", outer, s.bottom, s.right if side < 0 else s.left, s.top)
        edge = outer + m1a if side < 0 else outer - m1a
        pen.box("Metal1", outer, s.bottom, edge, T.VDD_RAIL_Y)
        outer_right = max(outer_right, outer, edge)
    for dn, dev in ((da, mp[0]), (db_, mp[1])):                  # drains straight up
        dp = dev["D"][0]
        pen.box("Metal1", dn.left, dn.bottom, dn.right, dp.top)
    # U's left drain: up to the run, which joins L's X2 column (the direct slot)
    za = U[1]
    pen.box("Metal1", za.left, za.bottom, za.right, run_y[1])
    pen.box("Metal1", da.left, run_y[0], za.right, run_y[1])
    for col, net in ((za, up.drains[0]), (db_, up.drains[1])):   # output pins, high
        xc = col.center().x
        pins[net] = pen.box("Metal1", xc - T.PIN_MIN_WIDTH / 2, pin_high[0],
                            xc + T.PIN_MIN_WIDTH / 2, pin_high[1])

    right = max(max(b.right for b in pins.values()) * T.DBU, outer_right)
    slices = math.ceil((right + 0.10) / T.SLICE_PITCH - 1e-9)
    T.draw_frame(layout, cell, slices)
    for name, b in pins.items():
        T.label(cell, layout, "Metal1", name, b)
    return sz


def build(layout: db.Layout, name: str, lower: tuple[str, str], slots: tuple) -> db.Cell:
    cell = layout.create_cell(name)
    draw_series(layout, cell, lower, slots)
    return cell
