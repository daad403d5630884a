"""The DCO delay stage: an MCML buffer with triode loads on VBP, a cross-coupled NMOS pair
on the same tail, and a tail DAC of series-switched units, in one row cell.

Floorplan (x grows right):
  DAC strip: stacks  [S | T | . | SW | V]  mirrored alternately, sharing S and V columns:
             base, u1, u2, u4 x2, u8 x4 (each stack one tail finger T on VBN, L 1.0, and
             its switch SW, L 0.13, in series through an uncontacted diffusion; V on VSS)
  | A_P tab | core strip  Zn gA_P S gA_P Zn gZp S gZn Zp gA_N S gA_N Zp | A_N tab
  loads over the core's Zn and Zp columns (loads.draw_pmos_loads_over).
DAC: T gates: contact on top, Metal1 down onto the VBN track by Via1. SW gates: contact
on top, a stem up to the bit's pin bar in the pin band (D0..D3); the base unit's switch
stem goes up to the VDD rail (always on, matched to the others). S columns rise to the
Metal2 source strap, which runs on to the core's S columns.
Core: each input device two fingers around an S column, the cross devices one finger each
in the middle. gA_P, gA_N contacted below (tabs to the input pins as in nmos.py). gZp (the cross
device pulling Zn) contacted above, its pad joined by the Z_P pin bar that runs right to
the Zp column; gZn (pulling Zp) contacted below and joined by a Metal1 run to the Zn
column, which reaches down past the gate pads: the cross connection needs no second
metal. The input pads sit under their S columns, clear of that run.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .. import kit, template as T
from ..devices.geometry import Pen, contact_positions, snap, snap_up
from .buffer import finish
from .loads import draw_pmos_loads_over
from .nmos import source_strap
from .sizes import StageSizes

DAC_BITS = ("D0", "D1", "D2", "D3")
T_SW_GAP = 0.28      # uncontacted diffusion between a tail gate and its switch gate: the
                     # switch's gate pad (0.085 past its stripe) keeps Gat.b from the tail's cap


@dataclass(frozen=True)
class DcoSizes:
    """Drawn sizes of the delay stage (mcml/stage/sizes.py size_dco_drawn)."""
    finger: float                        # DAC finger width (every stack)
    tail_l: float                        # tail finger length (u1 draws tail_l_u1)
    tail_l_u1: float
    switch_l: float
    stacks: tuple                        # (tag, gate net, tail length) left to right
    pair: tuple                          # (W, L, ng) each input device
    cross: tuple                         # (W, L) each cross-coupled device, one finger
    load: tuple                          # (W, L, ng) each triode load
    row: StageSizes                      # the buffer of the row (VBN/VBP bias devices)

    @property
    def stage(self) -> StageSizes:
        """What loads.draw_pmos_loads_over reads: the load size."""
        return StageSizes(self.row.pair, self.row.tail, self.row.halves, "pmos", self.load, True)

    def bench_devices(self) -> dict:
        return self.row.bench_devices()


def _col(pen: Pen, x: float, y0: float, wf: float) -> db.DBox:
    """One contact column on an Activ finger of height wf at y0: contacts and their Metal1."""
    c, cc, m1c1 = kit.rule("Cnt_a"), kit.rule("Cnt_c"), kit.rule("M1_c1")
    ys = contact_positions(y0 + cc, y0 + wf - cc)
    for y in ys:
        pen.box("Cont", x, y, x + c, y + c)
    b = db.DBox(x, ys[0] - m1c1, x + c, ys[-1] + c + m1c1)
    pen.box("Metal1", b.left, b.bottom, b.right, b.top)
    return b


def _gate_pad(pen: Pen, xc: float, y_cnt: float) -> db.DBox:
    """Contact on GatPoly at (xc, y_cnt = contact bottom) with its poly pad and Metal1."""
    c, d, m1c1 = kit.rule("Cnt_a"), kit.rule("Cnt_d"), kit.rule("M1_c1")
    x0 = snap(xc - c / 2)
    pen.box("Cont", x0, y_cnt, x0 + c, y_cnt + c)
    pen.box("GatPoly", x0 - d, y_cnt - d, x0 + c + d, y_cnt + c + d)
    m = db.DBox(x0 - m1c1, y_cnt, x0 + c + m1c1, y_cnt + c)
    pen.box("Metal1", m.left, m.bottom, m.right, m.top)
    return m


def draw_strip(pen: Pen, x0: float, y0: float, wf: float, items: list) -> tuple[list, list]:
    """One Activ strip of height wf from (x0, y0). items left to right: 'col' (a contact
    column), ('gate', L) (a GatPoly stripe with Gat.c caps), ('gap', g) (uncontacted
    diffusion between two stripes). Returns (column boxes, stripe (left, right) x)."""
    c, gc, cc = kit.rule("Cnt_a"), kit.rule("Cnt_f"), kit.rule("Cnt_c")
    cap = kit.rule("Gat_c")
    x = x0 + cc
    cols, gates = [], []
    prev = None
    for it in items:
        if it == "col":
            if prev == "gate":
                x += gc
            cols.append(_col(pen, x, y0, wf))
            x += c
        elif it[0] == "gate":
            if prev == "col":
                x += gc
            pen.box("GatPoly", x, y0 - cap, x + it[1], y0 + wf + cap)
            gates.append((x, round(x + it[1], 6)))
            x += it[1]
        else:
            x += it[1]
        x = round(x, 6)
        prev = "gate" if it != "col" and it[0] == "gate" else ("col" if it == "col" else "gap")
    pen.box("Activ", x0, y0, x + cc, y0 + wf)
    return cols, gates


def draw_dco_stage(layout: db.Layout, cell: db.Cell, sz: DcoSizes, cut_cross: bool = False,
                   labels: bool = True) -> tuple[dict, dict]:
    """Returns the signal pin boxes (DBU) and the x (um) where a block may stack vias
    over each pin (the input tab stems, the inner drain risers, the code bars' centres). cut_cross=True: a damaged copy for the tests, the
    run joining gZn to the Zn column left out (gZn floats). labels=False: the stage inside
    the ring block, which labels its own pins."""
    pen = Pen(layout, cell)
    m1a, m1b, v1 = kit.rule("M1_a"), kit.rule("M1_b"), kit.rule("V1_a")
    m1c1, cnt_e, c = kit.rule("M1_c1"), kit.rule("Cnt_e"), kit.rule("Cnt_a")
    strap = source_strap()
    strap_vc = (strap[0] + strap[1]) / 2
    pin_y0 = snap_up(strap_vc + v1 / 2 + kit.rule("V1_c1") + m1b)
    pin_y = (pin_y0, round(pin_y0 + T.PIN_MIN_HEIGHT, 3))
    pins: dict[str, db.Box] = {}

    # --- DAC strip --------------------------------------------------------------------
    wf = sz.finger
    y_d = T.NMOS_Y0
    items: list = ["col"]
    for k, (tag, gate, tl) in enumerate(sz.stacks):
        seq = [("gate", tl), ("gap", T_SW_GAP), ("gate", sz.switch_l)]
        items += (seq if k % 2 == 0 else seq[::-1]) + ["col"]
    cols, gates = draw_strip(pen, 0.20, y_d, wf, items)
    # pads above: contact keeps Cnt.e from Activ and its Metal1 M1.b above the columns
    y_cnt = snap_up(max(y_d + wf + cnt_e, max(b.top for b in cols) + m1b))
    for k, col in enumerate(cols):
        if k % 2 == 0:       # S: up to the source strap
            pen.rise_to_via(col, strap_vc)
        else:                # V: down onto the VSS rail
            pen.box("Metal1", col.left, T.VSS_RAIL_Y, col.right, col.top)
    s_vias = [cols[k].center().x for k in range(0, len(cols), 2)]
    sw_x: dict[str, list] = {}
    for k, (tag, gate, tl) in enumerate(sz.stacks):
        g_t, g_s = (gates[2 * k], gates[2 * k + 1]) if k % 2 == 0 else (gates[2 * k + 1], gates[2 * k])
        # tail gate: pad at the stripe's centre, Metal1 down over the stripe onto VBN
        xt = snap((g_t[0] + g_t[1]) / 2)
        p = _gate_pad(pen, xt, y_cnt)
        half = v1 / 2 + kit.rule("V1_c")
        pen.box("Metal1", xt - half, T.VBN_Y, xt + half, p.top)
        pen.via1(xt, T.VBN_Y)
        xs = snap((g_s[0] + g_s[1]) / 2)
        p = _gate_pad(pen, xs, y_cnt)
        top = T.VDD_RAIL_Y if gate == "VDD" else pin_y[1]
        pen.box("Metal1", p.left, p.bottom, p.right, top)
        sw_x.setdefault(gate, []).append(p)
    gates_of = [t[1] for t in sz.stacks]
    for bit in DAC_BITS:     # one pin bar over each bit's switch stems
        ps = sw_x[bit]
        x0, x1 = min(b.left for b in ps), max(b.right for b in ps)
        if gates_of.index(bit) % 2 == 0:
            # first stem at its stack's right end: the bar grows left, over the tail gate
            x0 = min(x0, x1 - T.PIN_MIN_WIDTH)
        else:
            x1 = max(x1, x0 + T.PIN_MIN_WIDTH)
        pins[bit] = pen.box("Metal1", x0, pin_y[0], x1, pin_y[1])
    dac_right = max(b.right for b in cols) + kit.rule("Cnt_c")

    # --- core strip: Zn gA_P S gA_P Zn gZp S gZn Zp gA_N S gA_N Zp ---------------------
    pw, pl, png = sz.pair
    xw, xl = sz.cross
    wf = round(pw / png, 3)
    if png != 2 or abs(xw - wf) > 1e-9:
        raise ValueError("the core strip draws two input fingers a side and one cross finger, one width")
    pad_half = v1 / 2 + kit.rule("V1_c")
    tab = 0.295                                   # input tab stem, as nmos.TAB_STEM_W
    cd = kit.rule("Cnt_d")
    # left edge: the A_P pin (PIN_MIN_WIDTH) and its stem left of the core's first column
    x_core = snap_up(dac_right + m1b + T.PIN_MIN_WIDTH + m1b)
    y_c = round(T.NMOS_Y1 - wf, 3)
    ccols, cg = draw_strip(pen, x_core, y_c, wf,
                           ["col", ("gate", pl), "col", ("gate", pl), "col", ("gate", xl), "col",
                            ("gate", xl), "col", ("gate", pl), "col", ("gate", pl), "col"])
    zn_o, s0, zn, s1, zp, s2, zp_o = ccols
    for col in (s0, s1, s2):
        s_vias.append(pen.rise_to_via(col, strap_vc))
    pen.box("Metal2", min(s_vias) - pad_half - 0.04, strap[0], max(s_vias) + pad_half + 0.04, strap[1])
    # pads below: Cnt.e below Activ, Metal1 M1.b below the columns; runs along the wide
    # VSS rail keep M1.e from it (the pads alone are shorter than M1.e's run length)
    y_bot = snap(min(y_c - cnt_e, min(b.bottom for b in ccols) - m1b) - c)
    ext = (min(b.bottom for b in ccols) - m1b - m1a, min(b.bottom for b in ccols) - m1b)

    def bar(g1, g2, xc):
        """Two input stripes joined below, one pad at xc (under their shared S column)."""
        for g in (g1, g2):
            pen.box("GatPoly", g[0], y_bot, g[1], y_c)
        pen.box("GatPoly", g1[0], y_bot - cd, g2[1], y_bot + c + cd)
        return _gate_pad(pen, snap(xc), y_bot)

    # gA_P: pad under S0, run left under the outer Zn column to the tab stem and the A_P pin
    p_a = bar(cg[0], cg[1], s0.center().x)
    t0 = zn_o.left - m1b
    pen.box("Metal1", t0 - tab, ext[0], p_a.right, ext[1])
    pen.box("Metal1", t0 - tab, ext[0], t0, pin_y[1])
    pen.box("Metal1", t0, pin_y[0] - T.PIN_MIN_HEIGHT, t0 - T.PIN_MIN_WIDTH, pin_y[1])
    pins["A_P"] = pen.box("Metal1", t0 - T.PIN_MIN_WIDTH, pin_y[0], t0, pin_y[1])
    # gA_N: the mirror image on the right
    p_b = bar(cg[4], cg[5], s2.center().x)
    t0 = zp_o.right + m1b
    pen.box("Metal1", p_b.left, ext[0], t0 + tab, ext[1])
    pen.box("Metal1", t0, ext[0], t0 + tab, pin_y[1])
    pen.box("Metal1", t0, pin_y[0] - T.PIN_MIN_HEIGHT, t0 + T.PIN_MIN_WIDTH, pin_y[1])
    pins["A_N"] = pen.box("Metal1", t0, pin_y[0], t0 + T.PIN_MIN_WIDTH, pin_y[1])
    # gZn (the cross device pulling Zp, gate Zn): pad below, run left to the inner Zn
    # column, which drops past the gate pads
    g = cg[3]
    pen.box("GatPoly", g[0], y_bot, g[1], y_c)
    p_zn = _gate_pad(pen, snap((g[0] + g[1]) / 2), y_bot)
    if not cut_cross:
        pen.box("Metal1", zn.left, ext[0], p_zn.right, ext[1])
        pen.box("Metal1", zn.left, ext[0], zn.right, zn.bottom)
    else:   # the run stops short of the Zn column (kept long enough for M1.d)
        pen.box("Metal1", snap(p_zn.right - kit.rule("M1_d") / m1a - 0.05), ext[0], p_zn.right, ext[1])
    # gZp (pulling Zn, gate Zp): pad above, shifted right to keep M1.b from the Zn riser;
    # the Z_P pin bar joins it to both Zp columns
    g = cg[2]
    xz = snap_up(max((g[0] + g[1]) / 2, zn.right + m1b + c / 2 + m1c1))
    y_top = snap_up(pin_y[0])
    pz = _gate_pad(pen, xz, y_top)
    pen.box("GatPoly", g[0], y_c + wf, g[1], y_top)
    pen.box("GatPoly", g[0], y_top - cd, xz + c / 2 + cd, y_top)
    pins["Z_P"] = pen.box("Metal1", pz.left, pin_y[0], zp_o.right, pin_y[1])
    pins["Z_N"] = pen.box("Metal1", zn_o.left, pin_y[0], zn.right, pin_y[1])
    for col in (zn_o, zn, zp, zp_o):   # drains up into their pins (the loads continue zn, zp)
        pen.box("Metal1", col.left, col.bottom, col.right, pin_y[1])
    draw_pmos_loads_over(layout, cell, sz.stage, pins, {"Z_N": zn, "Z_P": zp}, pin_y)
    finish(layout, cell, pins, labels)
    stack_x = {p: snap((pins[p].left + pins[p].right) / 2 * T.DBU) for p in (*DAC_BITS, "A_P", "A_N")}
    stack_x |= {"A_P": snap(pins["A_P"].right * T.DBU - tab / 2),
                "A_N": snap(pins["A_N"].left * T.DBU + tab / 2),
                "Z_N": snap(zn.center().x), "Z_P": snap(zp.center().x)}
    return pins, stack_x


# Sizes chosen on the schematic (reports/lab4_circuit.md, mcml/study/dco.py): the DAC finger
# is the buffer's tail density (VBN is the row's): a 0.32 um finger at L 1.0 carries 1/8 of
# the buffer's 50 uA; u1 is the same finger at twice the length. Stacks left to right.
DAC_FINGER = 0.32
DAC_TAIL_L = 1.0
DAC_SWITCH_L = 0.13
DAC_STACKS = (("base", "VDD", 1.0), ("u1", "D0", 2.0), ("u2", "D1", 1.0),
              ("u4a", "D2", 1.0), ("u4b", "D2", 1.0),
              ("u8a", "D3", 1.0), ("u8b", "D3", 1.0), ("u8c", "D3", 1.0), ("u8d", "D3", 1.0))
CORE_PAIR = (1.44, 0.13, 2)    # each input device: the buffer's pair (two 0.72 fingers)
CORE_CROSS = (0.72, 0.16)      # each cross-coupled device: one finger, a little longer


def size_dco_drawn(i_ss: float, swing: float, nm: float) -> DcoSizes:
    from .sizes import size_stage_drawn
    row = size_stage_drawn(i_ss, swing, nm, "pmos")
    if not row.load_over:
        raise ValueError("the delay stage draws its loads over the core's drains")
    return DcoSizes(DAC_FINGER, DAC_TAIL_L, 2 * DAC_TAIL_L, DAC_SWITCH_L, DAC_STACKS,
                    CORE_PAIR, CORE_CROSS, row.load_size, row)
