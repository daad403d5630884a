"""A master-slave flip-flop in one row cell: two latches of the latch floorplan
(series.py _latch), the master mirrored so that its loads face the slave's:

  | tail L_t L_h U_h U_t MP_p MP_n | MP_n MP_p U_t U_h L_h L_t tail |
  '------- master (mirrored) ------'------------- slave -------------'

The master tracks while its L_t is on (the clock phase opposite the slave's). Master to
slave, a few um: the master's n output (its n drain column, carried down) runs on Metal1
under the slave's loads at the height of the slave's D tab feet and joins the slave's
left D tab there; the master's p output climbs from its p drain column onto HI over the
slave's loads (their output pins are low: a low landing keeps clear of HI), steps down
onto MID past them and reaches the slave's right D tab over the tracking pair.
The clock nets span the cell (each latch has its clock devices at its far end): each
clock tab carries a Via1/Via2 stack, at HI on the two labelled tabs (L_t: HI is free over
it, its low pin keeps Mn.b below the stack) and at MID on the other two (L_h: MID ends
before it), joined on Metal3: one net on a run above the stacks, the other below, so the
two never cross (their stacks alternate along the row: N, P, N, P).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit, template as T
from ..devices.geometry import Pen, snap_up
from .series import LatchDrawn, Pair, _latch, _Stage, cross_coupled
from .sizes import StageSizes

EDGE_GAP = 0.20           # the tail's Metal1 from the cell edge (as every stage)
PAD = (0.50, 0.29)        # stack pads (x, y): Vn_a with 0.05 on every side, area >= Mn.d
M3_RUNS = (3.20, 0.90)    # Metal3 run centres: the first clock net above, the other below


@dataclass(frozen=True)
class LatchNets:
    """One latch of the flip-flop: its clock tabs (L_t's gate: tracks, L_h's: holds) and
    its tracking pair (gates: the D tabs left and right; drains: n, p outputs)."""
    lower: tuple[str, str]
    track: Pair


def _box(pen: Pen, layer: str, xc: float, yc: float, size: tuple[float, float]) -> None:
    pen.box(layer, xc - size[0] / 2, yc - size[1] / 2, xc + size[0] / 2, yc + size[1] / 2)


def _stack(pen: Pen, xc: float, yc: float) -> None:
    """Via1 and Via2 at (xc, yc) with their Metal1 (V1.c/V1.c1), Metal2 and Metal3 pads."""
    a = kit.rule("V1_a")
    _box(pen, "Via1", xc, yc, (a, a))
    _box(pen, "Via2", xc, yc, (a, a))
    _box(pen, "Metal1", xc, yc, (a + 2 * kit.rule("V1_c"), a + 2 * kit.rule("V1_c1")))
    _box(pen, "Metal2", xc, yc, PAD)
    _box(pen, "Metal3", xc, yc, PAD)


def draw_flip_flop(layout: db.Layout, cell: db.Cell, master: LatchNets, slave: LatchNets,
                   sz: StageSizes) -> StageSizes:
    """Draw the flip-flop. The slave's D gates must be the master's outputs in the order
    (master n, master p): the n output reaches the slave's left D tab, p its right one.
    Pins: the master's D tabs, the slave's outputs, the L_t tab of each latch (one clock
    net each); the master's outputs and the L_h tabs are inner. The clock phases are
    the caller's (two latches on the same phase draw as well: a damaged copy LVS rejects)."""
    if slave.track.gates != master.track.drains:
        raise ValueError("the slave's D gates must be the master's (n, p) outputs")
    drawn: dict[str, tuple[_Stage, LatchDrawn]] = {}
    for role, spec in (("master", master), ("slave", slave)):
        sub = layout.create_cell(f"{cell.name}${role}")
        st = _Stage(layout, sub, sz)
        drawn[role] = st, _latch(st, spec.lower, spec.track, cross_coupled(spec.track.drains))
    (mst, mg), (sst, sg) = drawn["master"], drawn["slave"]
    # master: x -> a - x, its tail EDGE_GAP from the left edge; slave: x -> s0 + x, its
    # outer load source run (at EDGE_GAP in its own drawing) one slice beyond the master's
    a = snap_up(mg.right + EDGE_GAP)
    s0 = snap_up(a - EDGE_GAP + T.SLICE_PITCH - EDGE_GAP)
    trans = {"master": db.DCplxTrans(1, 180, True, a, 0), "slave": db.DCplxTrans(s0, 0)}
    for role in ("master", "slave"):
        cell.insert(db.DCellInstArray(drawn[role][0].cell.cell_index(), trans[role]))
    cell.flatten(1, True)
    mx = lambda x: a - x            # noqa: E731  master x in the cell
    sx = lambda x: s0 + x           # noqa: E731  slave x in the cell
    pen = Pen(layout, cell)
    um = lambda b: db.DBox(b.left * T.DBU, b.bottom * T.DBU, b.right * T.DBU, b.top * T.DBU)  # noqa: E731
    mpins = {k: um(b) for k, b in mst.pins.items()}
    spins = {k: um(b) for k, b in sst.pins.items()}
    # one pSD over the four loads: two would sit closer than pSD.b
    psd = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("pSD")))).bbox()
    pen.box("pSD", psd.left * T.DBU, psd.bottom * T.DBU, psd.right * T.DBU, psd.top * T.DBU)
    n_net, p_net = master.track.drains
    # master n -> slave's left D tab: the n column down to the feet, Metal1 under the loads
    ext = sg.ext
    x_n = mx(mg.dn.center().x)
    half = mg.dn.width() / 2
    pen.box("Metal1", x_n - half, ext[0], x_n + half, mg.dn.bottom)
    d_left = spins[slave.track.gates[0]]
    pen.box("Metal1", x_n - half, ext[0], sx(d_left.left), ext[1])
    # master p -> slave's right D tab: Via1 on the p pin bar, up onto HI, over the slave's
    # loads, down onto MID past the slave's last output pin, on to the tab
    x_p = mx(mg.dp.center().x)
    bar = mpins[p_net]
    y_v = bar.bottom + kit.rule("V1_c1") + kit.rule("V1_a") / 2
    pen.via1(x_p, y_v)
    w2, mn_b = kit.rule("Mn_a"), kit.rule("Mn_b")
    pen.box("Metal2", x_p - w2 / 2, y_v, x_p + w2 / 2, sst.hi[1])
    last_pin = max(spins[slave.track.drains[0]].right, spins[slave.track.drains[1]].right)
    x_j = snap_up(sx(last_pin) + mn_b)
    pen.box("Metal2", x_p - w2 / 2, sst.hi[0], x_j + w2, sst.hi[1])
    pen.box("Metal2", x_j, sst.mid[0], x_j + w2, sst.hi[1])
    d_right = spins[slave.track.gates[1]]
    x_d = sx(d_right.center().x)
    pen.via1(x_d, sst.vc(sst.mid), m1_along_y=False)
    pen.box("Metal2", x_j, sst.mid[0], x_d, sst.mid[1])
    # clocks: stacks on the four clock tabs, Metal3 between them
    stacks: dict[str, list[tuple[float, float]]] = {}
    y_hi = sst.hi[1] - PAD[1] / 2                   # on HI, under VBP
    y_mid = sst.mid[0] + PAD[1] / 2                 # on MID, above LO
    for spec, pins, x_of in ((master, mpins, mx), (slave, spins, sx)):
        track_tab, hold_tab = pins[spec.lower[0]], pins[spec.lower[1]]
        xc = x_of(track_tab.center().x)
        pen.box("Metal1", xc - kit.rule("V1_a") / 2 - kit.rule("V1_c"), track_tab.top - 0.05,
                xc + kit.rule("V1_a") / 2 + kit.rule("V1_c"), y_hi)
        _stack(pen, xc, y_hi)
        stacks.setdefault(spec.lower[0], []).append((xc, y_hi))
        xc = x_of(hold_tab.center().x)
        _stack(pen, xc, y_mid)
        stacks.setdefault(spec.lower[1], []).append((xc, y_mid))
    # the net whose leftmost stack is high runs above, the other below
    w3 = kit.rule("Mn_a")
    for net, pts in stacks.items():
        pts.sort()
        y_run = M3_RUNS[0] if pts[0][1] == y_hi else M3_RUNS[1]
        for x, y in pts:
            pen.box("Metal3", x - w3 / 2, min(y, y_run), x + w3 / 2, max(y, y_run))
        pen.box("Metal3", pts[0][0] - w3 / 2, y_run - w3 / 2, pts[-1][0] + w3 / 2, y_run + w3 / 2)
    # frame and pins
    right = sx(sg.right)
    T.draw_frame(layout, cell, math.ceil((right + 0.10) / T.SLICE_PITCH - 1e-9))
    labels = [(mpins[g], mx, g) for g in master.track.gates]
    labels += [(spins[o], sx, o) for o in slave.track.drains]
    labels += [(mpins[master.lower[0]], mx, master.lower[0]),
               (spins[slave.lower[0]], sx, slave.lower[0])]
    for b, x_of, name in labels:
        x0, x1 = sorted((x_of(b.left), x_of(b.right)))
        T.label(cell, layout, "Metal1", name, T.box(x0, b.bottom, x1, b.top))
    return sz
