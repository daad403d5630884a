"""Loads of a stage, wired to the output pin bars that the NMOS half drew.

  draw_pmos_loads_over    triode sg13_lv_pmos, one finger each, straight over the first
                          drain of each side; one gate bar drops to the VBP track midway,
                          the sources jog outwards and up to VDD
  draw_pmos_loads_beside  triode loads of any size right of the NMOS half: gate bar below
                          (riser onto VBP), source strap against the VDD rail, drain by
                          Via1 onto a Metal2 run that meets a Metal1 run from its output
                          pin beyond the last pin
  draw_res_loads          rppd / rhigh strips along x in the NWell band (their third pin is
                          the NWell, VDD): R1 Z_N..VDD over the pair, R2 VDD..Z_P right of it
"""
from __future__ import annotations

import klayout.db as db

from .. import kit, template as T
from ..devices.geometry import Pen, snap_up
from ..devices.mos import draw_mos, mos_drawing, mos_ports
from ..devices.resistor import draw_res, res_ports
from .sizes import StageSizes, _snap_down

RES_YC = 2.97          # resistor body centre: above the Z_P run, below the VDD rail
RES_GAP = 0.75         # between the inner heads: their pSD and EXTBlock keep pSD.b, EXTB.b


def draw_pmos_loads_over(layout: db.Layout, cell: db.Cell, sz: StageSizes, pins: dict,
                         risers: dict, pin_y: tuple, mirror: bool = False,
                         diode_w: float | None = None) -> None:
    """mirror=True: a current-mirror load instead of triode loads on VBP: the joined gate
    bar takes no VBP tab, and MP1's drain (Z_N) rises into it (diode), so MP2 mirrors
    MN1's current into Z_P (the converter's input stage, mcml/stage/converter.py).
    diode_w: MP1 drawn this wide (narrower than MP2), so MP2 copies its current scaled up;
    their gate pads then sit at different heights and join by a jog between the drains."""
    pen = Pen(layout, cell)
    m1b = kit.rule("M1_b")
    pad_half = kit.rule("V1_a") / 2 + kit.rule("V1_c")
    lw, ll, lng = sz.load_size
    w1 = diode_w if diode_w is not None else lw
    if w1 > lw or (w1 != lw and not mirror):
        raise ValueError("only a mirror's diode may be drawn narrower than its mirror device")
    lp = mos_ports("pmos", lw, ll, lng, "top", strap=False, tap=False)
    l_d = lp["D"][0]
    d1, d2 = risers["Z_N"], risers["Z_P"]
    x1 = d1.left - mos_ports("pmos", w1, ll, lng, "top", strap=False, tap=False)["D"][0].left
    flip_x = d2.left + l_d.right              # x -> flip_x - x puts MP2's drain on MN2's
    axis = (d1.right + d2.left) / 2           # the VBP tab, midway between the drains
    mp = [draw_mos(layout, cell, "pmos", w1, ll, lng, "top", strap=False, tap=False,
                   trans=db.DCplxTrans(x1, T.PMOS_Y0)),
          draw_mos(layout, cell, "pmos", lw, ll, lng, "top", strap=False, tap=False,
                   trans=db.DCplxTrans(1, 180, True, flip_x, T.PMOS_Y0))]
    g1, g2 = mp[0]["G"][0], mp[1]["G"][0]
    # one pSD over both loads: two would sit closer than pSD.b
    psd = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("pSD")))).bbox()
    pen.box("pSD", psd.left * T.DBU, T.PMOS_Y0 - kit.rule("pSD_i"), psd.right * T.DBU,
            T.PMOS_Y0 + lw + kit.rule("pSD_i"))
    if g1.bottom == g2.bottom:
        pen.box("Metal1", min(g1.left, g2.left), g1.bottom, max(g1.right, g2.right), g1.top)
    else:                                     # MP1's bar lower: up between the drains
        half = kit.rule("M1_a") / 2
        xj = _snap_down(axis)
        pen.box("Metal1", g1.left, g1.bottom, xj + half, g1.top)
        pen.box("Metal1", xj - half, g1.bottom, xj + half, g2.top)
        pen.box("Metal1", xj - half, g2.bottom, g2.right, g2.top)
    if mirror:                                # MP1 diode: drain column up into the bar
        d = mp[0]["D"][0]
        pen.box("Metal1", d.left, d.top, d.right, g1.bottom)
    else:
        pen.box("Metal1", axis - pad_half, T.VBP_Y, axis + pad_half, g1.top)
        pen.via1(axis, T.VBP_Y)
    for k, side in ((0, -1), (1, +1)):        # sources jog outwards and up to VDD
        s, g = mp[k]["S"][0], mp[k]["G"][0]
        outer = (g.left - m1b - 0.16) if side < 0 else (g.right + m1b + 0.16)
        x_in = s.right if side < 0 else s.left
        pen.box("Metal1", outer, s.bottom, x_in, s.top)
        edge = outer + 0.16 if side < 0 else outer - 0.16
        pen.box("Metal1", outer, s.bottom, edge, T.VDD_RAIL_Y)
    for k, name in ((0, "Z_N"), (1, "Z_P")):  # pair drain straight up to the load drain
        dn, dp = risers[name], mp[k]["D"][0]
        pen.box("Metal1", dn.left, dn.bottom, dn.right, dp.top)


def draw_res_loads(layout: db.Layout, cell: db.Cell, sz: StageSizes, pins: dict,
                   risers: dict, pin_y: tuple) -> None:
    pen = Pen(layout, cell)
    m1a, m1b = kit.rule("M1_a"), kit.rule("M1_b")
    kind, rw, rl = sz["res"]
    rot = db.DCplxTrans(1, 270, False, 0, 0)           # body x 0..l, y -w..0; A left, B right
    own = {k: [rot * b for b in v] for k, v in res_ports(kind, rw, rl, tap=False).items()}
    run = (pin_y[1] + m1b, pin_y[1] + m1b + m1a)        # Z_P run, clear of the A_N tab
    # tall pairs (many fingers at high I_SS) push the run up and the resistors with it; the
    # reference keeps RES_YC (a study cell above it only needs to extract)
    head_bottom = min(b.bottom for b in own["A"] + own["B"])
    dy = max(RES_YC + rw / 2, run[1] + m1b - head_bottom)
    zn = risers["Z_N"]
    x1 = zn.center().x - own["A"][0].center().x        # R1's left head over MN1's first drain
    gap = own["B"][0].right - own["A"][0].left + RES_GAP
    r1 = draw_res(layout, cell, kind, rw, rl, tap=False, trans=db.DCplxTrans(x1, dy) * rot)
    r2 = draw_res(layout, cell, kind, rw, rl, tap=False, trans=db.DCplxTrans(x1 + gap, dy) * rot)
    a1, b1, a2, b2 = r1["A"][0], r1["B"][0], r2["A"][0], r2["B"][0]
    pen.box("Metal1", zn.left, pin_y[1], zn.right, a1.center().y)           # Z_N up
    # inner heads joined by a thin bar along their tops: a wide one would need M1.e below
    pen.box("Metal1", b1.left, b1.top - m1a, a2.right, b1.top)
    xm = (b1.left + a2.right) / 2
    pen.box("Metal1", xm - m1a / 2, b1.top - m1a, xm + m1a / 2, T.VDD_RAIL_Y)  # up to VDD
    zp = risers["Z_P"]
    pen.box("Metal1", zp.left, pin_y[1], zp.right, run[1])
    xr = b2.center().x
    pen.box("Metal1", zp.left, run[0], xr + m1a / 2, run[1])
    pen.box("Metal1", xr - m1a / 2, run[0], xr + m1a / 2, b2.center().y)


def draw_pmos_loads_beside(layout: db.Layout, cell: db.Cell, sz: StageSizes, pins: dict,
                           risers: dict, pin_y: tuple, pin_access: bool = True) -> None:
    """MP1 (Z_N) and MP2 (Z_P) right of the NMOS half. Metal2 runs to their drains pass
    under MP1 without touching it. pin_access=False: a cell never placed (study points)."""
    pen = Pen(layout, cell)
    m1b = kit.rule("M1_b")
    v_h = kit.rule("V1_a") / 2
    pad_x, pad_y = v_h + kit.rule("V1_c"), v_h + kit.rule("V1_c1")   # Via1's Metal1 pad
    m2_h = v_h + kit.rule("Mn_c")                                     # Via1's Metal2 pad
    lw, ll, lng = sz.load_size
    own_d, own_p = mos_drawing("pmos", lw, ll, lng, "bottom", strap=True, tap=False)
    s_own, d_own = own_p["S"][0], own_p["D"][0]
    # as high as the band allows: source strap under the rail, pSD inside the template's
    # PMOS pSD, gate end caps Gat.d from the NWell tap's Activ
    tap_bottom = T.VDD_RAIL_Y - T.TAP_ACTIV_WIDTH / 2
    y0 = _snap_down(min(T.VDD_RAIL_Y - T.RAIL_WIDTH / 2 - s_own.top,
                        T.PSD_PMOS_Y1 - own_d.bbox("pSD").top,
                        tap_bottom - kit.rule("Gat_d") - own_d.bbox("GatPoly").top))
    if y0 + own_d.bbox("Activ").bottom < T.PMOS_Y0 - 1e-9:
        raise ValueError("load finger taller than the NWell band holds")
    # Metal2 runs from the pair drains: Z_P's at its pin (its Via1 pad is the pin's height),
    # Z_N's one Metal2 pitch above (Z_N's pin lies left of Z_P's: the runs never cross)
    pin_c = _snap_down((pin_y[0] + pin_y[1]) / 2)
    run_y = {"Z_P": pin_c, "Z_N": pin_c + 2 * m2_h + kit.rule("Mn_b")}
    strap_top = T.VBN_Y + T.BIAS_WIDTH / 2 + kit.rule("Mn_b") + kit.rule("Mn_a")
    if (run_y["Z_N"] + m2_h > T.VBP_Y - T.BIAS_WIDTH / 2 - kit.rule("Mn_b") + 1e-9
            or run_y["Z_P"] - m2_h < strap_top + kit.rule("Mn_b") - 1e-9):
        raise ValueError("no room for the Z runs between the source strap and VBP")
    m1 = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Metal1"))))
    m1.merge()
    right = max(b.right for b in pins.values()) * T.DBU     # pins are DBU boxes
    for p in m1.each():      # NMOS half's Metal1 (the rails span the frame, not drawn yet)
        right = max(right, p.bbox().right * T.DBU)
    if pin_access:
        # From the pins, Metal1 runs above the pin band carry Z_P (lower run) and Z_N (upper)
        # right, past the NMOS half; there each jogs down by Via1 onto its Metal2 run under
        # the loads. No Metal2 comes near a pin: the router's Via1 landing on it stays free.
        m1e, m1a = kit.rule("M1_e"), kit.rule("M1_a")
        r_lo = (pin_y[1] + m1e, pin_y[1] + m1e + m1a)
        r_hi = (r_lo[1] + m1b, r_lo[1] + m1b + m1a)
        pin_right = max(b.right for b in pins.values()) * T.DBU
        start = {"Z_P": snap_up(max(right + m1b + pad_x,
                                    pin_right + kit.rule("Mn_b") + v_h + kit.rule("Mn_c1")))}
        start["Z_N"] = snap_up(start["Z_P"] + 2 * pad_x + m1b)
        for name, r in (("Z_N", r_hi), ("Z_P", r_lo)):
            pin = pins[name]
            xc = _snap_down(pin.center().x * T.DBU)
            pen.box("Metal1", xc - m1a / 2, pin.top * T.DBU, xc + m1a / 2, r[1])      # riser
            pen.box("Metal1", xc - m1a / 2, r[0], start[name] + pad_x, r[1])          # run
            yv = run_y[name]
            pen.box("Metal1", start[name] - pad_x, yv - pad_y, start[name] + pad_x, r[1])
            pen.via1(start[name], yv)                                                # jog
        right = start["Z_N"] + pad_x
    else:
        # a cell never placed (study points): Via1 in each output pin and Metal2 straight up
        # to its run, the shorter path; a router could not land on those pins
        start = {}
        for name in ("Z_N", "Z_P"):
            xc, yv = _snap_down(pins[name].center().x * T.DBU), run_y[name]
            pen.via1(xc, pin_c)
            pen.box("Metal2", xc - m2_h, pin_c - m2_h, xc + m2_h, yv + m2_h)
            start[name] = xc
    riser_l = d_own.left - m1b - 2 * pad_x                    # own x of the VBP riser's left
    x = snap_up(right + m1b - riser_l)
    ends = {}
    for name in ("Z_N", "Z_P"):
        t = db.DCplxTrans(x, y0)
        p = draw_mos(layout, cell, "pmos", lw, ll, lng, "bottom", strap=True, tap=False, trans=t)
        sp, dp, gp = p["S"][0], p["D"][0], p["G"][0]
        pen.box("Metal1", sp.left, sp.bottom, sp.right, T.VDD_RAIL_Y)        # onto VDD
        xr = x + riser_l + pad_x                                             # VBP riser
        pen.box("Metal1", xr - pad_x, gp.bottom, gp.left, gp.top)
        pen.box("Metal1", xr - pad_x, gp.bottom, xr + pad_x, T.VBP_Y + pad_y)
        pen.via1(xr, T.VBP_Y)
        xd = dp.right + m1b + pad_x                                          # drain drop
        pen.box("Metal1", dp.left, dp.bottom, xd + pad_x, dp.top)
        yv = run_y[name]
        pen.box("Metal1", xd - pad_x, min(dp.bottom, yv - pad_y), xd + pad_x, max(dp.top, yv + pad_y))
        pen.via1(xd, yv)
        ends[name] = xd
        x = snap_up(xd + pad_x + m1b - riser_l)
    for name in ("Z_N", "Z_P"):     # Metal2 from the jog (or pin) to the load's drain drop
        yv = run_y[name]
        pen.box("Metal2", start[name] - m2_h, yv - m2_h, ends[name] + m2_h, yv + m2_h)
