"""The CML-to-CMOS converter: an MCML input stage with a current-mirror load, then two
CMOS inverters, in one row cell of the slice template.

Floorplan (x grows right):
  tail | A_P tab | MN1 MN2 (mirror MP1 MP2 over their drains) | A_N tab | INV1 | INV2 (Z)
The NMOS half is the buffer's (nmos.draw_nmos_half, its Z_N/Z_P pin bars left unlabelled:
XN and Y inside the cell). MP1 is diode-connected (loads.draw_pmos_loads_over, mirror),
so Y follows A_P with a single-ended swing. Y leaves MP2's drain by Via1 on a Metal2 run
above the pin band (clear of the A_N pin by Mn.b), drops right of the A_N tab and lands
on INV1's gate riser. Each inverter: NMOS (gate bar above, at the NMOS band's floor) and
PMOS (gate bar below, at the PMOS band's floor) on one x, sources on the rails, drains
jogging right onto one Metal1 riser (the output); a Metal1 riser joins the two gate
bars. INV1's output riser runs along the pin band onto INV2's gate riser; INV2's output
riser carries the Z pin.
Right of INV2 two feeders from VDD into the common source S, both gated by Y (reports/
lab5.md, the circuit study): MN7 (NMOS, drain VDD) drawn as a pair device (gate bar below,
gate led out left up a stem to Y's run), source by Via1 onto a Metal2 strap at the source
strap's height, drain on a Metal1 riser up to the VDD rail; MP7 (PMOS, source VDD) in the
PMOS band right of it, its drain jogged right onto a riser down to that strap. Y's Metal2
run (Y_RUN, clear of the pins) goes on past INV1's gate to MN7's stem and drops onto MP7's
gate pad; the feeders' S strap joins the stage's by a Metal3 run (Via2 at both ends: Metal2
would pass under Y's drop onto INV1's gate).
"""
from __future__ import annotations

import klayout.db as db

from .. import kit, template as T
from ..devices.geometry import Pen, snap_up
from ..devices.mos import draw_mos, mos_ports
from .buffer import finish
from .loads import draw_pmos_loads_over
from .nmos import TAB_STEM_W, draw_nmos_half, gate_tab, source_strap, tail_y
from .sizes import ConverterSizes, _snap_down, pair_y

Y_RUN = 2.35        # centre of the Metal2 runs carrying Y and YB: Mn.b above a Via2 pad on the
                    # Metal3 track at 1.89 over the A_N pin (template_check), below VBP


def _inverter(layout: db.Layout, cell: db.Cell, x: float, nmos: tuple, pmos: tuple) -> dict:
    """One inverter with its device origin at x. Returns Metal1 boxes: 'gate' (the riser
    between the gate bars) and 'out' (the output riser), in um."""
    pen = Pen(layout, cell)
    m1a, m1b = kit.rule("M1_a"), kit.rule("M1_b")
    (nw, nl, nng), (pw, pl, png) = nmos, pmos
    y_n = tail_y(nw, nl, nng)
    n = draw_mos(layout, cell, "nmos", nw, nl, nng, "top", strap=False, tap=False,
                 trans=db.DCplxTrans(x, y_n))
    p = draw_mos(layout, cell, "pmos", pw, pl, png, "bottom", strap=False, tap=False,
                 trans=db.DCplxTrans(x, T.PMOS_Y0))
    rail_lo, rail_hi = T.VSS_RAIL_Y + T.RAIL_WIDTH / 2, T.VDD_RAIL_Y - T.RAIL_WIDTH / 2
    ns, nd, ng_ = n["S"][0], n["D"][0], n["G"][0]
    ps, pd, pg = p["S"][0], p["D"][0], p["G"][0]
    pen.box("Metal1", ns.left, rail_lo - 0.01, ns.right, ns.top)          # source onto VSS
    pen.box("Metal1", ps.left, ps.bottom, ps.right, rail_hi + 0.01)       # source onto VDD
    # gate riser between the two bars, as wide as the gate poly's contact metal allows
    gx0 = max(ng_.left, pg.left)
    gx1 = min(ng_.right, pg.right, nd.left - m1b)
    gate = db.DBox(gx0, ng_.top - 0.01, gx1, pg.bottom + 0.01)
    pen.box("Metal1", gate.left, gate.bottom, gate.right, gate.top)
    # the two gate poly bars sit closer than Gat.b across the band gap: one poly bridge
    # (as wide as the contact pads) joins them into one gate
    cnt_d = kit.rule("Cnt_d")
    if (pg.bottom - cnt_d) - (ng_.top + cnt_d) < kit.rule("Gat_b") - 1e-9:
        xc = (ng_.left + ng_.right) / 2
        ph = kit.rule("Cnt_a") / 2 + cnt_d
        pen.box("GatPoly", xc - ph, ng_.top, xc + ph, pg.bottom)
    # drains jog right, past the gate bars, onto the output riser
    xr = snap_up(max(ng_.right, pg.right, nd.right) + m1b)
    out = db.DBox(xr, nd.bottom, xr + m1a, pd.top)
    pen.box("Metal1", nd.left, nd.bottom, out.right, nd.bottom + m1a)
    pen.box("Metal1", pd.left, pd.top - m1a, out.right, pd.top)
    pen.box("Metal1", out.left, out.bottom, out.right, out.top)
    return {"gate": gate, "out": out, "left": ns.left}


def draw_converter(layout: db.Layout, cell: db.Cell, sz: ConverterSizes,
                   inputs: tuple[str, str] = ("A_P", "A_N"), tap: str = "Z_P") -> None:
    """inputs: the gate nets of MN1 (the diode side) and MN2 (the output side); tap: the
    side whose drain feeds the inverters (Z_P, the mirror's output Y; Z_N, its diode
    node XN, only for a damaged copy in the tests)."""
    pen = Pen(layout, cell)
    m1b, mnb = kit.rule("M1_b"), kit.rule("Mn_b")
    v_h = kit.rule("V1_a") / 2
    m2_x = v_h + kit.rule("Mn_c1")          # Via1's Metal2 pad, half width
    m2_y = v_h + kit.rule("Mn_c")
    pins, risers, pin_y = draw_nmos_half(layout, cell, sz.stage, inputs, ("Z_N", "Z_P"))
    draw_pmos_loads_over(layout, cell, sz.stage, pins, risers, pin_y, mirror=True,
                         diode_w=sz.diode_w)
    if Y_RUN - m2_y < pin_y[1] + mnb - 1e-9 or \
            Y_RUN + m2_y > T.VBP_Y - T.BIAS_WIDTH / 2 - mnb + 1e-9:
        raise ValueError("no room for the Y run between the pins and VBP")
    a_n = pins[inputs[1]]
    m1 = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Metal1")))).merged()
    right = m1.bbox().right * T.DBU
    # INV1 left of everything drawn by M1.b, its gate riser's Via1 pad Mn.b from the A_N pin
    own = mos_ports("nmos", *sz.inv1[0], "top", strap=False, tap=False)
    x1 = snap_up(max(right + m1b - own["S"][0].left,
                     a_n.right * T.DBU + mnb + m2_x - own["G"][0].center().x))
    inv1 = _inverter(layout, cell, x1, *sz.inv1)
    own2 = mos_ports("nmos", *sz.inv2[0], "top", strap=False, tap=False)
    x2 = snap_up(inv1["out"].right + m1b - own2["S"][0].left)
    inv2 = _inverter(layout, cell, x2, *sz.inv2)
    # Y: Via1 on MP2's drain riser, Metal2 right above the pins, down onto INV1's gate
    y_col = risers[tap]
    xy = y_col.center().x
    pen.box("Metal1", xy - v_h - kit.rule("V1_c"), Y_RUN - v_h - kit.rule("V1_c1"),
            xy + v_h + kit.rule("V1_c"), Y_RUN + v_h + kit.rule("V1_c1"))
    pen.via1(xy, Y_RUN)
    g1 = inv1["gate"]
    xg, yg = _snap_down(g1.center().x), _snap_down(g1.center().y)
    pen.via1(xg, yg)
    pen.box("Metal2", xy - m2_x, Y_RUN - m2_y, xg + m2_x, Y_RUN + m2_y)
    pen.box("Metal2", xg - m2_x, yg - m2_y, xg + m2_x, Y_RUN + m2_y)
    # YB: INV1's output riser along the pin band onto INV2's gate riser
    g2, o1 = inv2["gate"], inv1["out"]
    yb_c = _snap_down(g2.center().y)
    yb = (yb_c - kit.rule("M1_a") / 2, yb_c + kit.rule("M1_a") / 2)
    pen.box("Metal1", o1.left, yb[0], g2.right, yb[1])
    # Z: a pin box on INV2's output riser, in the pin band, at its floor
    o2 = inv2["out"]
    pins_out = {"A_P": pins["A_P"], "A_N": pins["A_N"],
                "Z": pen.box("Metal1", o2.left, pin_y[0], o2.left + T.PIN_MIN_WIDTH, pin_y[1])}
    _feeders(layout, cell, sz, pins_out["Z"].to_dtype(T.DBU), (xg, Y_RUN))
    finish(layout, cell, pins_out)


def _feeder(layout: db.Layout, cell: db.Cell, stem_left: float, size: tuple,
            stem_top: float) -> dict:
    """One feeder (drain VDD, source S) whose gate stem's left edge is stem_left. Returns
    its stem (x0, x1) and the x of its source Via1."""
    pen = Pen(layout, cell)
    m1b = kit.rule("M1_b")
    pad_half = kit.rule("V1_a") / 2 + kit.rule("V1_c")
    w, l, ng = size
    if ng != 1:
        raise ValueError(f"a feeder is one finger, not {size}")
    own = mos_ports("nmos", w, l, ng, "bottom", strap=False, tap=False)
    # the stem's inner edge is M1.b left of the source's Via1 pad (gate_tab)
    x = snap_up(stem_left + TAB_STEM_W + m1b + pad_half - own["S"][0].center().x)
    dev = draw_mos(layout, cell, "nmos", w, l, ng, "bottom", strap=False, tap=False,
                   trans=db.DCplxTrans(x, pair_y(w, l, ng)))
    t0, t1 = gate_tab(pen, dev, -1, stem_top)
    s_col, d_col = dev["S"][0], dev["D"][0]
    strap = source_strap()
    xs = pen.rise_to_via(s_col, (strap[0] + strap[1]) / 2)
    pen.box("Metal1", d_col.left, d_col.bottom, d_col.right, T.VDD_RAIL_Y)
    return {"stem": (t1, t0), "source_x": xs, "right": d_col.right}


def _via2(pen: Pen, x: float, y: float) -> None:
    a = kit.rule("Vn_a") / 2
    pen.box("Via2", x - a, y - a, x + a, y + a)


def _pmos_feeder(layout: db.Layout, cell: db.Cell, x_left: float, size: tuple,
                 s_y: float) -> dict:
    """MP7 (source VDD, drain S) in the PMOS band, its source column's left edge at x_left:
    source up onto the VDD rail, drain jogged right (past the gate pad) onto a riser down
    to a Via1 at s_y. Returns the gate pad, the riser's via x and the drawing's right."""
    pen = Pen(layout, cell)
    m1a, m1b = kit.rule("M1_a"), kit.rule("M1_b")
    w, l, ng = size
    own = mos_ports("pmos", w, l, ng, "bottom", strap=False, tap=False)
    x = snap_up(x_left - own["S"][0].left)
    p = draw_mos(layout, cell, "pmos", w, l, ng, "bottom", strap=False, tap=False,
                 trans=db.DCplxTrans(x, T.PMOS_Y0))
    ps, pd, pg = p["S"][0], p["D"][0], p["G"][0]
    pen.box("Metal1", ps.left, ps.bottom, ps.right, T.VDD_RAIL_Y)
    xr = snap_up(max(pg.right, pd.right) + m1b)
    pen.box("Metal1", pd.left, pd.top - m1a, xr + m1a, pd.top)
    pen.box("Metal1", xr, s_y, xr + m1a, pd.top)
    xv = round(xr + m1a / 2, 3)
    pen.via1(xv, s_y)
    return {"gate": pg, "drain_x": xv, "right": xr + m1a}


def _feeders(layout: db.Layout, cell: db.Cell, sz: ConverterSizes, z_pin: db.DBox,
             y_end: tuple[float, float]) -> None:
    """MN7 (NMOS, gate Y) M1.b right of the Z pin box, its gate stem up to Y's Metal2 run;
    MP7 (PMOS, gate Y) right of MN7's drain riser; MN7's source and MP7's drain on one
    Metal2 strap at the source strap's height, bridged to the stage's strap on Metal3.
    y_end: (x, y) where Y's run ends (its drop onto INV1's gate)."""
    pen = Pen(layout, cell)
    m1b = kit.rule("M1_b")
    v_h = kit.rule("V1_a") / 2
    m2_x, m2_y = v_h + kit.rule("Mn_c1"), v_h + kit.rule("Mn_c")
    strap = source_strap()
    vc = (strap[0] + strap[1]) / 2
    stem_top = Y_RUN + v_h + kit.rule("V1_c1")
    mn7 = _feeder(layout, cell, snap_up(z_pin.right + m1b), sz.feed_n, stem_top)
    mp7 = _pmos_feeder(layout, cell, snap_up(mn7["right"] + m1b), sz.feed_p, vc)
    # S: MN7's source and MP7's drain on one strap, bridged from the stage's last Via1
    pen.box("Metal2", mn7["source_x"] - m2_x, strap[0], mp7["drain_x"] + m2_x, strap[1])
    m2 = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Metal2")))).merged()
    stage_end = max(p.bbox().right for p in m2.each()
                    if p.bbox().top == T.um(strap[1]) and p.bbox().left < T.um(z_pin.left))
    x_stage = round(stage_end * T.DBU - m2_x, 3)
    for x in (x_stage, mn7["source_x"]):
        _via2(pen, x, vc)
    pen.box("Metal3", x_stage - m2_x, strap[0], mn7["source_x"] + m2_x, strap[1])
    # Y: its run carried on from INV1's gate to MN7's stem and down onto MP7's gate pad
    xm = _snap_down((mn7["stem"][0] + mn7["stem"][1]) / 2)
    pen.via1(xm, Y_RUN)
    g = mp7["gate"]
    xg = _snap_down(g.center().x)
    # the pad's Metal1 grows along x: along y it would come within M1.b of the columns
    yg = _snap_down(g.center().y - kit.rule("V1_c1") + kit.rule("V1_c"))
    pen.via1(xg, yg, m1_along_y=False)
    pen.box("Metal2", y_end[0] - m2_x, Y_RUN - m2_y, xg + m2_x, Y_RUN + m2_y)
    pen.box("Metal2", xg - m2_x, yg - m2_y, xg + m2_x, Y_RUN + m2_y)


# The feeders as drawn: (device line name, model, drain, gate, source, bulk, size field)
FEEDERS_DRAWN = (("MN7", "sg13_lv_nmos", "VDD", "Y", "S", "VSS", "feed_n"),
                 ("MP7", "sg13_lv_pmos", "S", "Y", "VDD", "VDD", "feed_p"))


def converter_cdl(name: str, sz: ConverterSizes, feeders: tuple | None = None) -> str:
    """The netlist of what draw_converter makes, for a test only: the cell's CDL is
    written by hand, and a test compares the two. feeders: other feeder devices for the
    circuit study, (name, model, drain, gate, source, bulk, (W, L, ng)) each; () none."""
    (n1, p1), (n2, p2) = sz.inv1, sz.inv2
    f = lambda d: f"W={d[0]:g}u L={d[1]:g}u ng={d[2]}"   # noqa: E731
    if feeders is None:
        feeders = tuple((*d[:6], getattr(sz, d[6])) for d in FEEDERS_DRAWN)
    lines = [f".SUBCKT {name} A_P A_N Z VBN VBP VDD VSS",
             f"MN1 XN A_P S VSS sg13_lv_nmos {f(sz.stage.pair)}",
             f"MN2 Y A_N S VSS sg13_lv_nmos {f(sz.stage.pair)}"]
    lines += [f"MN{3 + h} S VBN VSS VSS sg13_lv_nmos {f(sz.stage.tail)}"
              for h in range(sz.stage.halves)]
    _, l, ng = sz.stage.load_size
    lines += [f"MP1 XN XN VDD VDD sg13_lv_pmos {f((sz.diode_w, l, ng))}",
              f"MP2 Y XN VDD VDD sg13_lv_pmos {f(sz.stage.load_size)}",
              f"MN5 YB Y VSS VSS sg13_lv_nmos {f(n1)}", f"MP3 YB Y VDD VDD sg13_lv_pmos {f(p1)}",
              f"MN6 Z YB VSS VSS sg13_lv_nmos {f(n2)}", f"MP4 Z YB VDD VDD sg13_lv_pmos {f(p2)}"]
    lines += [f"{n} {d} {g} {src} {b} {model} {f(size)}" for n, model, d, g, src, b, size in feeders]
    return "\n".join(lines + [".ENDS"]) + "\n"
