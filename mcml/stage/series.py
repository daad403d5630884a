"""Two-level series-gated MCML stage in the slice template (AND2 family, MUX2, XOR2).

Circuit: a tail on VBN (two ng=2 halves) feeds the common source S of a lower pair; its
left device drains onto X1, its right device onto X2. Each of X1, X2 feeds a slot: an
upper pair (two gate nets, two drain nets) or a direct wire to one output. Two triode
sg13_lv_pmos loads on VBP sit on the outputs. Sizes: the shared StageSizes (mcml/stage/sizes.py),
the one the buffer and the benches read.

Routing resources (the band between the VBN and VBP tracks holds three Metal2 tracks):
  LO  Metal2 just above VBN      MID  Metal2, Mn_b above LO      HI  Metal2, Mn_b below VBP
  R1  Metal1 run M1.e above the high pins      R2  Metal1 run M1.b above R1
Pins are Metal1, PIN_MIN_WIDTH x PIN_MIN_HEIGHT: "low" at lab 1's height where MID is
absent, "high" at the top of the band where HI is absent, so that the router's Via1
landing keeps Mn_b from every internal Metal2 (mcml/template_check.py checks it).

Floorplan (Pair, Direct), the AND2 family:
  | tail | L | U | : S on LO, X1 on MID; the loads' drains sit on L's X2 column and on U's
  right drain; U's left drain joins L's X2 column on R1, under the loads' gate bar.
Floorplan (Pair, Pair), the latch:
  | tail | U_l | L | U_r | loads | : S on LO, X1 and X2 on MID (disjoint); U_l's drains
  (e, f) and U_r's (b, a): e-a on R2 over everything, f-b on R1 below it; the loads sit
  beyond U_r, the outer net reaching its load on HI from a, the inner one on LO from b.
  (the latch's U_r is cross-coupled; MUX2 was drawn this way before the split floorplan)
Split floorplan (draw_split_series), MUX2, XOR2, XNOR2:
  | tail | L_m | L_o | U_a | middle pair | U_d | : the second upper pair split around the
  first, loads over the upper drains at the ends of short output runs (R1, or R1 and HI),
  X_m on MID, X_o on HI from L_o to U_a then on LO. Measured against the (Pair, Pair)
  floorplan in reports/headroom.md.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit, template as T
from ..devices.geometry import Pen, snap_up
from ..devices.mos import draw_mos, mos_drawing, mos_ports
from .sizes import StageSizes

TAIL_HALVES = 2       # two ng=2 tail halves share their outer (drain) columns


@dataclass(frozen=True)
class Pair:
    """An upper pair on X1: gate and drain net of its left and of its right device."""
    gates: tuple[str, str]
    drains: tuple[str, str]


def cross_coupled(drains: tuple[str, str]) -> Pair:
    """A latch's hold pair: each device's gate on the other's drain (positive feedback)."""
    return Pair(gates=(drains[1], drains[0]), drains=drains)


@dataclass(frozen=True)
class Direct:
    """X2 wired straight to one output net."""
    net: str


# --- drawing -------------------------------------------------------------------------
def _cols(p: dict) -> list[db.DBox]:
    return sorted([*p["S"], *p["D"]], key=lambda b: b.left)


class Cols(list):
    """A pair's Metal1 columns left to right (two even-ng devices sharing their middle
    source column), or one device's: by role."""

    def __init__(self, cols: list[db.DBox], ng: int, pair: bool = True):
        super().__init__(cols)
        self.src = cols[0::2]                                  # sources: even columns
        self.dl = cols[1:ng:2]                                 # left device's drains
        self.dr = cols[ng + 1::2] if pair else []              # right device's drains


class _Stage:
    """Shared pieces of both floorplans: rules, tracks, tail, pairs, tabs, loads, frame."""

    def __init__(self, layout: db.Layout, cell: db.Cell, sz: dict, labels: bool = True):
        self.layout, self.cell, self.sz, self.labels = layout, cell, sz, labels
        self.pen = Pen(layout, cell)
        self.m1a, self.m1b, self.m1e = kit.rule("M1_a"), kit.rule("M1_b"), kit.rule("M1_e")
        self.v1 = kit.rule("V1_a")
        self.pad_half = self.v1 / 2 + kit.rule("V1_c")          # Via1's Metal1 pad, half width
        self.m2_pad_half = self.v1 / 2 + kit.rule("Mn_c1")      # Via1's Metal2 pad, half width
        mn_a, mn_b = kit.rule("Mn_a"), kit.rule("Mn_b")
        lo_y = T.VBN_Y + T.BIAS_WIDTH / 2 + mn_b
        self.lo = (lo_y, lo_y + mn_a)
        self.mid = (self.lo[1] + mn_b, self.lo[1] + mn_b + mn_a)
        self.hi = (T.VBP_Y - T.BIAS_WIDTH / 2 - mn_b - mn_a, T.VBP_Y - T.BIAS_WIDTH / 2 - mn_b)
        # low pin: M1.b above the LO via pads (as lab 1); high pin: top of the band
        self.pin_low = (1.65, round(1.65 + T.PIN_MIN_HEIGHT, 3))
        self.pin_high = (round(T.PIN_BAND_Y1 - T.PIN_MIN_HEIGHT, 3), T.PIN_BAND_Y1)
        assert self.pin_high[0] - self.mid[1] >= mn_b - 1e-9    # a high landing clears MID
        assert self.hi[0] - self.pin_low[1] >= mn_b - 1e-9      # a low landing clears HI
        # Metal1 runs above the high pins, under the loads' gate bar height
        r1 = max(self.pin_high[1] + self.m1e,                       # over the high pins
                 self.vc(self.hi) + self.v1 / 2 + kit.rule("V1_c1") + self.m1b)   # and HI pads
        self.r1 = (r1, r1 + self.m1a)
        self.r2 = (self.r1[1] + self.m1b, self.r1[1] + self.m1b + self.m1a)
        assert T.VDD_RAIL_Y - T.RAIL_WIDTH / 2 - self.r2[1] >= self.m1e - 1e-9
        self.pins: dict[str, db.Box] = {}
        pw, pl, png = sz["pair"]
        self.p_cols = _cols(mos_ports("nmos", pw, pl, png, "bottom", strap=False, tap=False))
        self.c0 = self.p_cols[0].center().x
        # a low tab beside a MID pad: its landing keeps Mn_b from the pad's Metal2
        self.gap_mid = max(self.m1e, self.m2_pad_half + mn_b - self.pad_half)

    @staticmethod
    def vc(track: tuple) -> float:
        return sum(track) / 2

    def tail(self, x0: float) -> tuple[list[float], float]:
        """Tail halves as lab 1 from x0; returns the drain pads' x and their right edge."""
        layout, cell, pen = self.layout, self.cell, self.pen
        tw, tl, tng = self.sz["tail"]
        t_cols = _cols(mos_ports("nmos", tw, tl, tng, "top", strap=False, tap=False))
        t_pitch = t_cols[-1].left - t_cols[0].left
        drains_x, sources_x, gates = [], [], []
        for h in range(self.sz["halves"]):
            p = draw_mos(layout, cell, "nmos", tw, tl, tng, "top", strap=False, tap=False,
                         trans=db.DCplxTrans(x0 + h * t_pitch, T.NMOS_Y0))
            cols = _cols(p)
            drains_x += [cols[0], cols[2]]
            sources_x.append(cols[1])
            gates.append(p["G"][0])
        for col in sources_x:
            pen.box("Metal1", col.left, T.VSS_RAIL_Y, col.right, col.top)
        pads = [pen.rise_to_via(col, self.vc(self.lo))
                for col in {round(c.left, 4): c for c in drains_x}.values()]
        for g in gates:
            xc = g.left + self.v1 / 2 + kit.rule("V1_c")
            pen.box("Metal1", xc - self.pad_half, T.VBN_Y, xc + self.pad_half, g.top)
            pen.via1(xc, T.VBN_Y)
        return pads, max(pads) + self.pad_half

    def ox_after(self, x_right: float, first_gap: float) -> float:
        """Pair origin so that a tab (first_gap from x_right) fits before its first column."""
        return snap_up(x_right + first_gap + T.PIN_MIN_WIDTH + self.m1e + self.pad_half - self.c0)

    def pair_at(self, ox: float, size: tuple | None = None) -> tuple[list[dict], Cols]:
        """Two devices of `size` (default the lower pair's) sharing their middle column."""
        pw, pl, png = size or self.sz["pair"]
        cols = _cols(mos_ports("nmos", pw, pl, png, "bottom", strap=False, tap=False))
        if abs(cols[0].center().x - self.c0) > 1e-6:
            raise ValueError(f"pair {size}: its first column is not where the lower pair's is")
        shift = cols[-1].left - cols[0].left
        y_p = round(T.NMOS_Y1 - pw / png, 3)
        devs = [draw_mos(self.layout, self.cell, "nmos", pw, pl, png, "bottom", strap=False,
                         tap=False, trans=db.DCplxTrans(ox + k * shift, y_p)) for k in range(2)]
        cols = sorted({round(b.left, 4): b for d in devs for b in _cols(d)}.values(),
                      key=lambda b: b.left)
        return devs, Cols(cols, png)

    def device_at(self, ox: float, size: tuple | None = None) -> tuple[dict, Cols]:
        """One input device of `size` (default the lower pair's): source, drain, ...,
        source on its own Activ."""
        pw, pl, png = size or self.sz["pair"]
        y_p = round(T.NMOS_Y1 - pw / png, 3)
        dev = draw_mos(self.layout, self.cell, "nmos", pw, pl, png, "bottom", strap=False,
                       tap=False, trans=db.DCplxTrans(ox, y_p))
        return dev, Cols(_cols(dev), png, pair=False)

    def load(self, d: db.DBox, s_side: int) -> tuple[dict, float, float]:
        """One load, its drain on column d, its source out on side s_side (-1 left, +1
        right) and up to VDD; its gate bar reaches VBP through a Via1 on the bar and a
        Metal2 tongue up from the VBP track (no tab: both sides of the load stay free).
        Returns the device and the x extent of its Metal1."""
        layout, cell, pen, m1a, m1b = self.layout, self.cell, self.pen, self.m1a, self.m1b
        lw, ll, lng = self.sz["load"]
        l_d = mos_ports("pmos", lw, ll, lng, "top", strap=False, tap=False)["D"][0]
        trans = (db.DCplxTrans(d.left - l_d.left, T.PMOS_Y0) if s_side < 0 else
                 db.DCplxTrans(1, 180, True, d.left + l_d.right, T.PMOS_Y0))
        mp = draw_mos(layout, cell, "pmos", lw, ll, lng, "top", strap=False, tap=False,
                      trans=trans)
        s, g = mp["S"][0], mp["G"][0]
        outer = (g.left - m1b - m1a) if s_side < 0 else (g.right + m1b + m1a)
        pen.box("Metal1", outer, s.bottom, s.right if s_side < 0 else s.left, s.top)
        edge = outer + m1a if s_side < 0 else outer - m1a
        pen.box("Metal1", outer, s.bottom, edge, T.VDD_RAIL_Y)
        xc, yc = g.center().x, g.center().y
        pen.via1(xc, yc, m1_along_y=False)
        pen.box("Metal2", xc - self.m2_pad_half, T.VBP_Y, xc + self.m2_pad_half,
                yc + self.v1 / 2 + kit.rule("Mn_c"))
        pen.box("Metal1", d.left, d.bottom, d.right, mp["D"][0].top)
        return mp, min(outer, edge, d.left), max(outer, edge, d.right)

    def tab(self, dev: dict, side: int, gap: float, pin_y: tuple, name: str) -> db.Box:
        """Gate out sideways under the device's outer column, then a tab up to its pin."""
        pen, m1a, m1b = self.pen, self.m1a, self.m1b
        g = dev["G"][0]
        cols = _cols(dev)
        edge = cols[0].center().x - self.pad_half if side < 0 else cols[-1].center().x + self.pad_half
        t0 = edge - gap if side < 0 else edge + gap
        t1 = t0 - T.PIN_MIN_WIDTH if side < 0 else t0 + T.PIN_MIN_WIDTH
        ext = (cols[0].bottom - m1b - m1a, cols[0].bottom - m1b)
        pen.box("Metal1", min(g.left, t1) if side < 0 else g.left, ext[0],
                max(g.right, t1) if side > 0 else g.right, ext[1])
        pen.box("Metal1", t0, ext[0], t1, pin_y[1])
        self.pins[name] = pen.box("Metal1", t0, pin_y[0], t1, pin_y[1])
        return self.pins[name]

    def strap(self, track: tuple, cols: list, x0: float | None = None,
              x1: float | None = None) -> None:
        """Columns carried up to Via1 on a Metal2 track, and the track between them."""
        xs = [self.pen.rise_to_via(c, self.vc(track)) for c in cols]
        left = min(xs) if x0 is None else x0
        right = max(xs) if x1 is None else x1
        self.pen.box("Metal2", left - self.m2_pad_half, track[0], right + self.m2_pad_half, track[1])

    def loads(self, da: db.DBox, db_: db.DBox, axis: float) -> tuple[list[dict], float]:
        """MP_a's drain on column da (source out to the left), MP_b's (mirrored) on db_,
        one gate bar between them, its VBP tab at axis. Returns the devices and the right
        edge of MP_b's source run."""
        layout, cell, pen, sz = self.layout, self.cell, self.pen, self.sz
        m1a, m1b = self.m1a, self.m1b
        lw, ll, lng = sz["load"]
        l_d = mos_ports("pmos", lw, ll, lng, "top", strap=False, tap=False)["D"][0]
        mp = [draw_mos(layout, cell, "pmos", lw, ll, lng, "top", strap=False, tap=False,
                       trans=db.DCplxTrans(da.left - l_d.left, T.PMOS_Y0)),
              draw_mos(layout, cell, "pmos", lw, ll, lng, "top", strap=False, tap=False,
                       trans=db.DCplxTrans(1, 180, True, db_.left + l_d.right, T.PMOS_Y0))]
        ga, gb = mp[0]["G"][0], mp[1]["G"][0]
        psd = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("pSD")))).bbox()
        pen.box("pSD", psd.left * T.DBU, T.PMOS_Y0 - kit.rule("pSD_i"), psd.right * T.DBU,
                T.PMOS_Y0 + lw + kit.rule("pSD_i"))
        pen.box("Metal1", ga.left, ga.bottom, gb.right, ga.top)       # shared gate bar
        pen.box("Metal1", axis - self.pad_half, T.VBP_Y, axis + self.pad_half, ga.top)
        pen.via1(axis, T.VBP_Y)
        outer_right = 0.0
        for k, side in ((0, -1), (1, +1)):                           # sources out, up to VDD
            s, g = mp[k]["S"][0], mp[k]["G"][0]
            outer = (g.left - m1b - m1a) if side < 0 else (g.right + m1b + m1a)
            pen.box("Metal1", outer, s.bottom, s.right if side < 0 else s.left, s.top)
            edge = outer + m1a if side < 0 else outer - m1a
            pen.box("Metal1", outer, s.bottom, edge, T.VDD_RAIL_Y)
            outer_right = max(outer_right, outer, edge)
        return mp, outer_right

    def pin_on(self, col: db.DBox, net: str, pin_y: tuple) -> None:
        xc = col.center().x
        self.pins[net] = self.pen.box("Metal1", xc - T.PIN_MIN_WIDTH / 2, pin_y[0],
                                      xc + T.PIN_MIN_WIDTH / 2, pin_y[1])

    def finish(self, right: float) -> None:
        right = max(right, max(b.right for b in self.pins.values()) * T.DBU)
        slices = math.ceil((right + 0.10) / T.SLICE_PITCH - 1e-9)
        T.draw_frame(self.layout, self.cell, slices)
        for name, b in self.pins.items() if self.labels else ():
            T.label(self.cell, self.layout, "Metal1", name, b)


def draw_series(layout: db.Layout, cell: db.Cell, lower: tuple[str, str],
                slots: tuple, sz: StageSizes, floorplan: str | None = None,
                labels: bool = True) -> dict:
    """Draw the stage; lower = gate nets of the lower pair's left and right device (drains
    X1 and X2); slots = (what hangs on X1, what hangs on X2). Returns the pin boxes (DBU).
    labels=False: a stage inside a block, which labels its own pins.
    floorplan="latch": a latch (a pair, then its cross-coupled hold pair) in the compact
    floorplan of _latch (short output nets); None: the floorplan the slots select."""
    if (sz.upper is None or sz.pair[2] % 2 or sz.upper[2] % 2
            or sz.halves != TAIL_HALVES or not sz.load_over):
        raise ValueError(f"the series floorplans draw levels=2 sizes with even-ng pairs, "
                         f"{TAIL_HALVES} tail halves and one-finger loads, not {sz}")
    if sz.upper != sz.pair and not isinstance(slots[1], Direct):
        raise ValueError("only the (Pair, Direct) floorplan draws an upper pair of its own size")
    if sz.hold is not None and floorplan != "latch" and not (
            isinstance(slots[1], Pair) and slots[1] == cross_coupled(slots[1].drains)):
        raise ValueError("a hold pair size needs a cross-coupled pair in the right slot")
    st = _Stage(layout, cell, sz, labels)
    if floorplan == "latch":
        st.finish(_latch(st, lower, *slots).right)
    elif floorplan is not None:
        raise ValueError(f"floorplan must be None or 'latch', not {floorplan!r}")
    elif isinstance(slots[0], Pair) and isinstance(slots[1], Direct):
        _pair_and_direct(st, lower, *slots)
    elif isinstance(slots[0], Pair) and isinstance(slots[1], Pair):
        _two_pairs(st, lower, *slots)
    else:
        raise NotImplementedError("slots: (Pair, Direct) or (Pair, Pair)")
    return st.pins


def _pair_and_direct(st: _Stage, lower: tuple[str, str], up: Pair, direct: Direct) -> None:
    """| tail | L | U |: S on LO, X1 on MID; U's left drain joins L's X2 column by the run R1;
    the loads sit on L's X2 column and on U's right drain."""
    if direct.net != up.drains[0]:
        raise ValueError("the direct slot must join the upper pair's left drain (Metal1 run)")
    pen = st.pen
    tail_pads, tail_right = st.tail(0.20)
    # lower pair L: left tab low (no MID there), right tab high (MID passes below it)
    low_devs, L = st.pair_at(st.ox_after(tail_right, st.m1b))
    st.tab(low_devs[0], -1, st.m1e, st.pin_low, lower[0])
    right_l = st.tab(low_devs[1], +1, st.m1e, st.pin_high, lower[1])
    # upper pair U: its left tab (high) M1.e right of L's right tab
    up_devs, U = st.pair_at(st.ox_after(right_l.right * T.DBU, st.m1e), st.sz["upper"])
    st.tab(up_devs[0], -1, st.m1e, st.pin_high, up.gates[0])
    st.tab(up_devs[1], +1, st.gap_mid, st.pin_low, up.gates[1])
    st.strap(st.lo, L.src, x0=min(tail_pads))                  # S
    st.strap(st.mid, [*L.dl, *U.src])                          # X1
    da, db_ = L.dr[0], U.dr[-1]
    mp, outer_right = st.loads(da, db_, U.src[len(U.src) // 2].center().x)
    for dn, dev in ((da, mp[0]), (db_, mp[1])):                # drains straight up
        pen.box("Metal1", dn.left, dn.bottom, dn.right, dev["D"][0].top)
    # U's left drains: up to the run R1, which joins L's X2 columns (the direct slot)
    for col in [*L.dr, *U.dl]:
        pen.box("Metal1", col.left, col.bottom, col.right, st.r1[1])
    pen.box("Metal1", L.dr[0].left, st.r1[0], U.dl[-1].right, st.r1[1])
    # U's right drains joined on R1's height right of the VBP tab (R2 is the loads' height)
    for col in U.dr:
        pen.box("Metal1", col.left, col.bottom, col.right, st.r1[1])
    pen.box("Metal1", U.dr[0].left, st.r1[0], U.dr[-1].right, st.r1[1])
    za = U.dl[-1]
    st.pin_on(za, up.drains[0], st.pin_high)
    st.pin_on(db_, up.drains[1], st.pin_high)
    st.finish(outer_right)


def _two_pairs(st: _Stage, lower: tuple[str, str], left: Pair, right: Pair) -> None:
    """| tail | U_l | L | U_r | loads |: S on LO; L's left drain X1 feeds U_l, its right
    drain X2 feeds U_r, both on MID (disjoint). U_l's drains (e, f) and U_r's (b, a):
    e and a are one output net ("outer", Metal1 run R2 over everything), f and b the other
    ("inner", run R1 below R2). The loads sit beyond U_r: the outer net reaches its load on
    HI from a, the inner net on LO from b; both output pins are low, at the loads."""
    outer, inner = left.drains
    if right.drains != (inner, outer):
        raise ValueError("the right pair's drains must be (inner, outer) of the left pair's")
    pen = st.pen
    tail_pads, tail_right = st.tail(0.20)
    ul_devs, Ul = st.pair_at(st.ox_after(tail_right, st.gap_mid))
    st.tab(ul_devs[0], -1, st.gap_mid, st.pin_low, left.gates[0])
    r = st.tab(ul_devs[1], +1, st.m1e, st.pin_high, left.gates[1])
    low_devs, L = st.pair_at(st.ox_after(r.right * T.DBU, st.m1e))
    st.tab(low_devs[0], -1, st.m1e, st.pin_high, lower[0])
    r = st.tab(low_devs[1], +1, st.m1e, st.pin_high, lower[1])
    # a cross-coupled U_r (latch hold pair): its gate tabs join the outputs, no pins; drawn
    # at its own size when the sizes give one (sz.hold), else as the other pairs
    hold = right == cross_coupled((inner, outer))
    ur_devs, Ur = st.pair_at(st.ox_after(r.right * T.DBU, st.m1e),
                             st.sz["hold"] if hold and st.sz.hold else None)
    tab_l = st.tab(ur_devs[0], -1, st.m1e, st.pin_high, right.gates[0] + "#hold" * hold)
    tab_r = st.tab(ur_devs[1], +1, st.gap_mid, st.pin_low, right.gates[1] + "#hold" * hold)
    st.strap(st.lo, L.src, x0=min(tail_pads))                  # S
    st.strap(st.mid, [*Ul.src, *L.dl])                         # X1
    st.strap(st.mid, [*L.dr, *Ur.src])                         # X2
    for cols, run in ((Ul.dl, st.r2), (Ur.dr, st.r2), (Ul.dr, st.r1), (Ur.dl, st.r1)):
        for col in cols:
            pen.box("Metal1", col.left, col.bottom, col.right, run[1])
    e, f, b, a = Ul.dl[0], Ul.dr[0], Ur.dl[-1], Ur.dr[-1]
    pen.box("Metal1", f.left, st.r1[0], b.right, st.r1[1])     # inner run
    pen.box("Metal1", e.left, st.r2[0], a.right, st.r2[1])     # outer run
    # loads beyond U_r: MP_a's source run clears a's column (M1.e), its pin U_r's right tab
    lw, ll, lng = st.sz["load"]
    lp = mos_ports("pmos", lw, ll, lng, "top", strap=False, tap=False)
    reach = lp["D"][0].left - (lp["G"][0].left - st.m1b - st.m1a)    # drain left to source run
    w = lp["D"][0].width()
    x_a = snap_up(max(a.right + st.m1e + reach,
                      tab_r.right * T.DBU + st.m1b + T.PIN_MIN_WIDTH / 2 - w / 2))
    pitch = st.p_cols[2].left - st.p_cols[0].left                  # drains as far apart as a pair's
    da = db.DBox(x_a, st.pin_low[0], x_a + w, T.PMOS_Y0)
    db_ = db.DBox(x_a + pitch, st.lo[0], x_a + pitch + w, T.PMOS_Y0)
    mp, outer_right = st.loads(da, db_, (da.center().x + db_.center().x) / 2)
    for dn, dev in ((da, mp[0]), (db_, mp[1])):
        pen.box("Metal1", dn.left, dn.bottom, dn.right, dev["D"][0].top)
    # outer net: a -> HI -> MP_a's drain; inner net: b -> LO -> MP_b's drain
    st.strap(st.hi, [a, da])
    st.strap(st.lo, [b, db_])
    if hold:   # outer gate: its tab up to a Via1 on HI, which runs on to a; inner on LO
        for name, tab, track in ((outer, tab_l, st.hi), (inner, tab_r, st.lo)):
            st.pins.pop(name + "#hold")
            xc, yc = tab.center().x * T.DBU, st.vc(track)
            pen.box("Metal1", xc - st.pad_half, tab.bottom * T.DBU, xc + st.pad_half,
                    yc + st.v1 / 2 + kit.rule("V1_c1"))
            pen.via1(xc, yc)
        st.strap(st.hi, [], x0=tab_l.center().x * T.DBU, x1=a.center().x)
    st.pin_on(da, outer, st.pin_low)
    st.pin_on(db_, inner, st.pin_low)
    st.finish(outer_right)


# --- the split floorplan: XOR2, XNOR2, MUX2 ---------------------------------------------
def draw_split_series(layout: db.Layout, cell: db.Cell, lower: tuple[str, str],
                      middle: Pair, outer: Pair, sz: StageSizes) -> StageSizes:
    """Two upper pairs, one of them split around the other so that the loads sit over the
    upper drains and the outputs stay short:
      | tail | L_m | L_o | U_a | middle pair | U_d |
    lower = gate nets of L_m (its drain X_m feeds the middle pair) and of L_o (its drain
    X_o feeds U_a and U_d, the outer pair's left and right device). Each lower device has
    its tab on its left. Two arrangements of the same rows:
      outer.drains == middle.drains (MUX2): U_a's drain net meets the middle pair's left
        device across one gap, U_d's the right one's: each output is a short Metal1 run R1
        on its own half; every gate has its own tab.
      outer.gates == middle.gates (XOR2, XNOR2): each input's two gates face each other
        and share one tab; the outputs interleave, so one runs on R1 and the other on HI.
    X_m runs on MID, X_o hops from L_o onto HI, steps down onto LO at U_a and runs on LO
    under the rest; S on LO between the tail and the lower devices (the module docstring
    names the tracks)."""
    if (sz.upper is None or sz.pair[2] % 2 or sz.upper[2] % 2
            or sz.halves != TAIL_HALVES or not sz.load_over):
        raise ValueError(f"the split floorplan draws levels=2 sizes with even-ng pairs, "
                         f"{TAIL_HALVES} tail halves and one-finger loads, not {sz}")
    local, shared = outer.drains == middle.drains, outer.gates == middle.gates
    if local == shared:
        raise ValueError("split floorplan: the outer and middle pairs share either their "
                         "drain nets (MUX2) or their gate nets (XOR2), not both or neither")
    st = _Stage(layout, cell, sz)
    pen, m1b, m1e, ph, pin_w = st.pen, st.m1b, st.m1e, st.pad_half, T.PIN_MIN_WIDTH
    mn_b, up = kit.rule("Mn_b"), sz.upper
    tail_pads, tail_right = st.tail(0.20)
    # lower devices, each with its tab on its left: L_m's low (only S on LO passes),
    # L_o's high (X_m passes on MID)
    lm_dev, Lm = st.device_at(st.ox_after(tail_right, m1b))
    st.tab(lm_dev, -1, m1e, st.pin_low, lower[0])
    lo_dev, Lo = st.device_at(st.ox_after(Lm[-1].center().x + ph, m1e))
    st.tab(lo_dev, -1, m1e, st.pin_high, lower[1])
    # U_a: its first column clear of L_o's last (their LO pads carry S and X_o), its
    # Activ Act.b from L_o's
    pw, pl, png = sz.pair
    act_in = st.c0 - mos_drawing("nmos", pw, pl, png, "bottom", strap=False,
                                 tap=False)[0].bbox("Activ").left
    ua_dev, Ua = st.device_at(snap_up(Lo[-1].center().x - st.c0 + max(
        2 * st.m2_pad_half + mn_b, 2 * act_in + kit.rule("Act_b"))), up)
    # X_o climbs from L_o to HI and onto one of U_a's sources: the one away from the
    # load that sits over U_a (MUX2: load at U_a's left, hop at its right; XOR2: the pin
    # of U_a's drain net takes U_a's right part, the hop its left)
    hop = Ua.src[-1] if local else Ua.src[0]
    c_ua = Ua[-1].center().x
    if local:    # U_a's tab, then the middle pair's own left tab: both high (MID passes)
        r = st.tab(ua_dev, +1, st.gap_mid, st.pin_high, outer.gates[0])
        m_devs, M = st.pair_at(st.ox_after(r.right * T.DBU, m1e), up)
        st.tab(m_devs[0], -1, m1e, st.pin_high, middle.gates[0])
    else:        # one tab for both facing gates
        t0 = snap_up(c_ua + ph + st.gap_mid)
        m_devs, M = st.pair_at(snap_up(t0 + pin_w + m1e + ph - st.c0), up)
        _shared_tab(st, ua_dev, m_devs[0], t0, st.pin_high, outer.gates[0])
    c_m = M[-1].center().x
    if local:    # the middle pair's right tab (high), U_d's tab at the far right (low:
        # the load's source run passes over it)
        r = st.tab(m_devs[1], +1, st.gap_mid, st.pin_high, middle.gates[1])
        ud_dev, Ud = st.device_at(st.ox_after(r.right * T.DBU, m1e), up)
        end_tab = st.tab(ud_dev, +1, m1e, st.pin_low, outer.gates[1])
    else:        # shared tab, low: HI passes over it
        t0 = snap_up(c_m + ph + st.gap_mid)
        ud_dev, Ud = st.device_at(snap_up(t0 + pin_w + m1e + ph - st.c0), up)
        _shared_tab(st, m_devs[1], ud_dev, t0, st.pin_low, outer.gates[1])
        end_tab = None
    # nets on Metal2
    st.strap(st.lo, [*Lm.src, *Lo.src], x0=min(tail_pads))                 # S
    st.strap(st.mid, [*Lm.dl, *M.src])                                     # X_m
    st.strap(st.hi, [*Lo.dl, hop])                                         # X_o: hop
    st.strap(st.lo, [*Ua.src, *Ud.src])                                    # X_o: LO
    if local:
        # each output on R1 over its own half; loads at the two ends
        for cols in ((*Ua.dl, *M.dl), (*M.dr, *Ud.dl)):
            for col in cols:
                pen.box("Metal1", col.left, col.bottom, col.right, st.r1[1])
            pen.box("Metal1", cols[0].left, st.r1[0], cols[-1].right, st.r1[1])
        _, left, _ = st.load(Ua.dl[0], -1)
        _, _, right = st.load(Ud.dl[-1], +1)
        st.pin_on(M.dl[0], outer.drains[0], st.pin_high)
        st.pin_on(M.dr[-1], outer.drains[1], st.pin_high)
    else:
        # outer.drains[0] (U_a and the middle pair's right device) on R1; the other net
        # (the middle pair's left device and U_d) on HI under it
        r1_net = (*Ua.dl, *M.dr)
        for col in r1_net:
            pen.box("Metal1", col.left, col.bottom, col.right, st.r1[1])
        pen.box("Metal1", r1_net[0].left, st.r1[0], r1_net[-1].right, st.r1[1])
        st.strap(st.hi, [*M.dl, *Ud.dl])
        st.load(M.dr[-1], +1)
        _, _, right = st.load(Ud.dl[-1], +1)
        st.pin_on(Ua.dl[-1], outer.drains[0], st.pin_high)
        st.pin_on(Ud.dl[0], middle.drains[0], st.pin_low)
    st.finish(right)
    return sz




@dataclass(frozen=True)
class LatchDrawn:
    """What a composition of latches (the flip-flop) needs of one drawn latch (um, in
    the latch's own coordinates): the loads' drain columns of the n and p outputs, the
    height of the gate runs under the tracking pair (its D tabs' feet) and the right
    edge of its drawing. Its pins, the tabs by net, are in the stage's `pins`."""
    dn: db.DBox
    dp: db.DBox
    ext: tuple[float, float]
    right: float


def _latch(st: _Stage, lower: tuple[str, str], track: Pair, hold: Pair) -> LatchDrawn:
    """A latch with short outputs: the two upper pairs side by side, the loads beyond the
    tracking pair, the clock devices apart beside the tail:
      | MP_n | MP_p | U_t | U_h | L_h | L_t | tail |
    track drains (n, p); hold = cross_coupled((n, p)): its left device drains n (gate p),
    its right p (gate n). lower = (gate of L_t, which feeds U_t; gate of L_h, U_h).
    Tracks: S on LO right of U_h; X_t (U_t's sources, L_t's drains) on HI; X_h (U_h's
    sources, L_h's drains) on MID; n on LO from MP_n's drain through U_t's and U_h's n
    drains to the hold pair's right gate tab; p on R1 from MP_p's drain (entered from the
    right) over both pairs, the hold pair's left gate tab rising into it. The two outputs
    share no run (before: R1 and R2 side by side over three pairs). A hold pair that is
    not cross-coupled (a damaged copy) gets low pins on its gate tabs instead."""
    n_net, p_net = track.drains
    cross = hold == cross_coupled((n_net, p_net))
    if hold.drains != (n_net, p_net):
        raise ValueError("the latch floorplan needs the hold pair's drains = track.drains")
    pen, m1a, m1b, m1e = st.pen, st.m1a, st.m1b, st.m1e
    pin_w, ph = T.PIN_MIN_WIDTH, st.pad_half
    lw, ll, lng = st.sz["load"]
    lp = mos_ports("pmos", lw, ll, lng, "top", strap=False, tap=False)
    reach = lp["D"][0].left - (lp["G"][0].left - m1b - m1a)     # drain left to source run
    w = lp["D"][0].width()
    # MP_n (far) and MP_p (near), sources out to the left; n's column down to LO, p's to
    # its pin; each pin on its own load's column (MID is absent there)
    x_n = snap_up(0.20 + reach)
    dn = db.DBox(x_n, st.lo[0], x_n + w, T.PMOS_Y0)
    _, _, right_n = st.load(dn, -1)
    x_p = snap_up(max(right_n, dn.center().x + pin_w / 2) + m1e + reach)
    dp = db.DBox(x_p, st.pin_low[0], x_p + w, T.PMOS_Y0)
    _, _, right_p = st.load(dp, -1)
    psd = db.Region(st.cell.begin_shapes_rec(st.layout.layer(*kit.layer("pSD")))).bbox()
    pen.box("pSD", psd.left * T.DBU, T.PMOS_Y0 - kit.rule("pSD_i"), psd.right * T.DBU,
            T.PMOS_Y0 + lw + kit.rule("pSD_i"))               # one pSD: two sit too close
    st.pin_on(dn, n_net, st.pin_low)
    st.pin_on(dp, p_net, st.pin_low)
    # U_t: D tabs with low pins (MID is absent here, HI only passes above)
    ut_devs, Ut = st.pair_at(st.ox_after(max(right_p, dp.center().x + pin_w / 2), m1e),
                             st.sz["upper"])
    st.tab(ut_devs[0], -1, m1e, st.pin_low, track.gates[0])
    r = st.tab(ut_devs[1], +1, m1e, st.pin_low, track.gates[1])
    # U_h: left gate tab (p) up into R1, right gate tab (n) down onto LO
    uh_devs, Uh = st.pair_at(st.ox_after(r.right * T.DBU, m1e), st.sz.hold or st.sz["upper"])
    if cross:
        st.tab(uh_devs[0], -1, m1e, (st.pin_low[0], st.r1[1]), hold.gates[0] + "#hold")
        st.pins.pop(hold.gates[0] + "#hold")
        tab_n = st.tab(uh_devs[1], +1, m1e, (st.lo[0], st.lo[1] + ph), hold.gates[1] + "#hold")
        st.pins.pop(hold.gates[1] + "#hold")
        xn_tab = tab_n.center().x * T.DBU
        pen.via1(xn_tab, st.vc(st.lo))
    else:
        st.tab(uh_devs[0], -1, m1e, st.pin_low, hold.gates[0])
        tab_n = st.tab(uh_devs[1], +1, m1e, st.pin_low, hold.gates[1])
        xn_tab = Uh.dl[-1].center().x
    # the clock devices apart, tabs to their right with low pins (MID ends before each)
    lh_dev, Lh = st.device_at(snap_up(tab_n.right * T.DBU + st.m2_pad_half
                                      + kit.rule("Mn_b") + st.m2_pad_half - st.c0))
    r = st.tab(lh_dev, +1, st.gap_mid, st.pin_low, lower[1])
    lt_dev, Lt = st.device_at(st.ox_after(r.right * T.DBU, m1e))
    r = st.tab(lt_dev, +1, st.gap_mid, st.pin_low, lower[0])
    tail_pads, tail_right = st.tail(snap_up(r.right * T.DBU + m1b + 0.07))
    # Metal2: S, the two X nets, the output n
    st.strap(st.lo, [*Lh.src, *Lt.src], x1=max(tail_pads))              # S
    st.strap(st.hi, [*Ut.src, *Lt.dl])                                  # X_t
    st.strap(st.mid, [*Uh.src, *Lh.dl])                                 # X_h
    st.strap(st.lo, [dn, *Ut.dl, *Uh.dl], x1=xn_tab)                    # n
    # p: drains up to R1, one run from MP_p's drain over both pairs
    for col in (*Ut.dr, *Uh.dr):
        pen.box("Metal1", col.left, col.bottom, col.right, st.r1[1])
    pen.box("Metal1", dp.left, st.r1[0], Uh.dr[-1].right, st.r1[1])
    c0 = Ut[0]
    return LatchDrawn(dn, dp, (c0.bottom - m1b - m1a, c0.bottom - m1b), tail_right)


def _shared_tab(st: _Stage, left_dev: dict, right_dev: dict, t0: float, pin_y: tuple,
                name: str) -> None:
    """Two facing gates out under their inner columns on one run, one tab up to a pin
    whose left edge is t0."""
    gl, gr = left_dev["G"][0], right_dev["G"][0]
    col = _cols(left_dev)[-1]
    ext = (col.bottom - st.m1b - st.m1a, col.bottom - st.m1b)
    st.pen.box("Metal1", gl.left, ext[0], gr.right, ext[1])
    st.pen.box("Metal1", t0, ext[0], t0 + T.PIN_MIN_WIDTH, pin_y[1])
    st.pins[name] = st.pen.box("Metal1", t0, pin_y[0], t0 + T.PIN_MIN_WIDTH, pin_y[1])
