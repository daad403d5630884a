"""Lab 2 reference: MCML buffer with poly resistor loads (rppd or rhigh), in the slice template.

Parameters are design targets (i_ss, swing, nm) and the resistor kind. mcml/sizing.py sizes
the NMOS half (000_09eb028cc732efb4.txt, eqs. 10, 12); the load is R_D = swing / I_SS
(eq. 1) drawn as a strip of the minimum width whose length comes from R = r*l + R_0
(eq. 14), with r and R_0 measured by ngspice on the kit's models (labs/lab2/res_fit.yaml,
written by `python -m mcml.study.sheet`).

Floorplan (x grows right):
  band above NWELL_Y0 | R1 (Z_N .. VDD) over the pair, R2 (VDD .. Z_P) to its right
  NMOS row            | tail halves: D S D S D .. | A_P tab | MN1 S D S .. | MN2 .. S | A_N tab
The NMOS half is lab 1's floorplan (a lab-local copy, so lab 2 stands on its own), with the
pair split into `units` ng=2 groups per side and the tail into as many ng=2 halves as its
width needs, so that sweep cells keep the sizing at any I_SS. The resistors lie along x
in the NWell band (their substrate terminal is the NWell, VDD). Z_N rises from MN1's drain
into R1's left head; Z_P runs right on Metal1 under the resistors into R2's right head.
Both resistors' inner heads join one Metal1 strap up to the VDD rail.
The VBP track runs through the cell unused (a resistor needs no bias); the bench ties it.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import klayout.db as db
import yaml

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from mcml import kit, sizing, template as T               # noqa: E402
from mcml.devices.geometry import Pen, snap_up                  # noqa: E402
from mcml.devices.mos import draw_mos, mos_drawing, mos_ports          # noqa: E402
from mcml.devices.resistor import draw_res, res_ports      # noqa: E402
from mcml.study import sheet                               # noqa: E402

CELL = "mcml_buf_rppd_1"
_CONDITIONS = yaml.safe_load(Path(__file__).with_name("datasheet.yaml").read_text())["conditions"]
GRADED = [f"{c}_{t}" for c in _CONDITIONS["corners"] for t in _CONDITIONS["temperatures"]]
LOADS = ("rppd", "rhigh")
TAIL_FINGER_MAX = 0.64 # tallest tail finger this floorplan was checked DRC-clean with
RES_YC = 2.97          # resistor body centre: above the Z_P run, below the VDD rail
STUDY_PMOS = "pmos"    # study-only: triode PMOS loads on VBP (lab 1's load, drawn here)
PMOS_FINGER_MAX = 1.0  # tallest load finger between the NWell edge and the VDD rail
RES_W_MAX = 1.0        # widest strip the NWell band holds above the Z_P run
RES_L_MIN_RULE = {"rppd": "Rppd_e", "rhigh": "Rhi_f"}   # shortest body (SalBlock length)
RES_GAP = 0.75         # between the inner heads: their pSD and EXTBlock keep pSD.b, EXTB.b


def tail_y(tw: float, tl: float, tng: int) -> float:
    """Tail Activ bottom: its gates keep pSD.j from the substrate tap's pSD, and its S/D
    columns keep M1.b from the VSS rail. A short (dogbone) finger's lone column is stretched
    down to the Metal1 minimum area (mcml/devices/mos.py): at the floor alone it would reach
    the rail and short the common source S to VSS (the tail then carries no current)."""
    cols = _cols(mos_ports("nmos", tw, tl, tng, "top", strap=False, tap=False))
    rail_top = T.VSS_RAIL_Y + T.RAIL_WIDTH / 2
    return snap_up(max(T.NMOS_Y0, T.PSD_TAP_HALF + kit.rule("pSD_j"),
                       rail_top + kit.rule("M1_b") - min(c.bottom for c in cols)))


def _snap_down(x: float) -> float:
    g = kit.rule("grid")
    return round(math.floor(x / g + 1e-6) * g, 3)


def _strap_pad_bottom() -> float:
    """Bottom of the Metal1 pads under the Metal2 source strap (see draw_nmos_half)."""
    strap_vc = T.VBN_Y + T.BIAS_WIDTH / 2 + kit.rule("Mn_b") + kit.rule("Mn_a") / 2
    return strap_vc - kit.rule("V1_a") / 2 - kit.rule("V1_c1")


def pair_y(wf: float, l: float, ng: int) -> float:
    """Pair origin y: Activ top (dogbone included) at NMOS_Y1, or lower when a short finger's
    gate metal would come within M1.b of the source strap pads above it."""
    d, p = mos_drawing("nmos", wf * ng, l, ng, "bottom", strap=False, tap=False)
    g = p["G"][0]
    return _snap_down(min(T.NMOS_Y1 - d.bbox("Activ").top,
                         _strap_pad_bottom() - kit.rule("M1_b") - g.top))


def _pair_fits(wf: float, l: float, ng: int = 2) -> bool:
    """Pair finger (gate below): its gate metal and the run under the first column keep
    M1.b / M1.e from the VSS rail."""
    p = mos_ports("nmos", wf * ng, l, ng, "bottom", strap=False, tap=False)
    y0 = pair_y(wf, l, ng)
    g, col = p["G"][0], p["S"][0]
    rail_top = T.VSS_RAIL_Y + T.RAIL_WIDTH / 2
    ext_top = y0 + col.bottom - kit.rule("M1_b")
    return (y0 + g.bottom >= rail_top + kit.rule("M1_b") - 1e-9
            and ext_top - kit.rule("M1_a") >= rail_top + kit.rule("M1_e") - 1e-9)


def layout_sizes(i_ss: float, swing: float, nm: float, load: str = "rppd",
                 centred: bool = True) -> dict:
    """Drawn sizes: pair (w total, l, ng) per side, tail (w, l, ng) per half and the number
    of halves, resistor (kind, w, l). More fingers, never a trimmed finger: the sizing holds."""
    if load not in LOADS + (STUDY_PMOS,):
        raise ValueError(f"load must be one of {LOADS + (STUDY_PMOS,)}")
    s = sizing.size_stage(i_ss, swing, nm)
    units = 1
    while not _pair_fits(snap_up(s.w_n / (2 * units)), s.l_n):
        units += 1
        if units > 64:
            raise ValueError("no pair finger fits the row")
    pair_f = snap_up(s.w_n / (2 * units))
    halves = max(2, math.ceil(s.w_tail / (2 * TAIL_FINGER_MAX) - 1e-9))
    tail_f = max(snap_up(s.w_tail / (2 * halves)), kit.rule("Act_a"))   # low I_SS: Act.a floor
    out = {"pair": (round(pair_f * 2 * units, 3), s.l_n, 2 * units),
           "tail": (round(tail_f * 2, 3), s.l_tail, 2), "halves": halves}
    if load == STUDY_PMOS:
        return {**out, "load": _pmos_load(s)}
    rw, r_l = _res_strip(load, sizing.r_d(i_ss, swing), centred)
    return {**out, "res": (load, rw, r_l)}


def _pmos_load(s: sizing.Sizes) -> tuple[float, float, int]:
    """(w, l, ng) of each triode load: W_p from eqs. 3-4 (mcml/sizing.py), an even number of
    fingers (sources outside, both joined by the strap under the VDD rail)."""
    ng = 2 * max(1, math.ceil(s.w_p / (2 * PMOS_FINGER_MAX) - 1e-9))
    g = kit.rule("grid")
    wf = max(round(round(s.w_p / ng / g) * g, 3), kit.rule("Act_a"))
    return round(wf * ng, 3), s.l_p, ng


def _res_strip(kind: str, r_d: float, centred: bool = True) -> tuple[float, float]:
    """(w, l) of a load strip: the narrowest measured width (labs/lab2/res_fit.yaml) whose
    length for R_D meets the kit's minimum length. A floored length would give a larger R
    and so a larger swing (rhigh at a few hundred uA); a wider strip keeps R_D exact."""
    l_min = kit.rule(RES_L_MIN_RULE[kind])
    for w in sheet.widths(kind):
        if w > RES_W_MAX + 1e-9:
            break
        # centred (the graded reference): R_D drawn for the middle of its spread over the
        # datasheet's graded conditions (the kit's resistor corners alone move it +/-10 %);
        # otherwise (study points, simulated at typical 27 C) R_D at typical 27 C.
        l = (sheet.length_centred(kind, r_d, GRADED) if centred and w == sheet.widths(kind)[0]
             else sheet.length_for(kind, r_d, w=w))
        if l >= l_min - 1e-9:
            return w, l
    raise ValueError(f"R_D = {r_d:.0f} ohm is too low for a {kind} strip at most {RES_W_MAX} um wide")


def _cols(ports) -> list[db.DBox]:
    return sorted([*ports["S"], *ports["D"]], key=lambda b: b.left)


def draw_nmos_half(layout: db.Layout, cell: db.Cell, sz: dict) -> tuple[dict, dict, tuple]:
    """Tail, pair, their straps and the input/output pins. Returns (pins, drain risers,
    pin band y)."""
    pen = Pen(layout, cell)
    m1a, m1b, v1 = kit.rule("M1_a"), kit.rule("M1_b"), kit.rule("V1_a")
    pad_half = v1 / 2 + kit.rule("V1_c")
    strap_y = T.VBN_Y + T.BIAS_WIDTH / 2 + kit.rule("Mn_b")   # Metal2 source strap bottom
    strap = (strap_y, strap_y + kit.rule("Mn_a"))
    strap_vc = (strap[0] + strap[1]) / 2

    # --- tail: ng=2 halves side by side sharing outer (drain) columns, gate bar on top ----
    tw, tl, tng = sz["tail"]
    t_cols = _cols(mos_ports("nmos", tw, tl, tng, "top", strap=False, tap=False))
    t_pitch = t_cols[-1].left - t_cols[0].left
    x_t, y_t = 0.20, tail_y(tw, tl, tng)
    drains_x, sources_x, gates = [], [], []
    for h in range(sz["halves"]):
        p = draw_mos(layout, cell, "nmos", tw, tl, tng, "top", strap=False, tap=False,
                     trans=db.DCplxTrans(x_t + h * t_pitch, y_t))
        cols = _cols(p)
        drains_x += [cols[0], cols[2]]
        sources_x.append(cols[1])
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
    pw, pl, png = sz["pair"]
    p_cols = _cols(mos_ports("nmos", pw, pl, png, "bottom", strap=False, tap=False))
    p_shift = p_cols[-1].left - p_cols[0].left
    tab_w = 0.295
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
    PIN_Y = (pin_y0, round(pin_y0 + T.PIN_MIN_HEIGHT, 3))
    for col in pair_sources:
        pen.rise_to_via(col, strap_vc)
    pen.box("Metal2", min(tail_pads) - pad_half - 0.04, strap[0],
            max(c.center().x for c in pair_sources) + pad_half + 0.04, strap[1])
    pins = {}
    for k, (name, side) in enumerate((("A_P", -1), ("A_N", +1))):
        g = mn[k]["G"][0]
        cols = _cols(mn[k])
        edge = cols[0].center().x - pad_half if side < 0 else cols[-1].center().x + pad_half
        t0 = edge - m1b if side < 0 else edge + m1b
        t1 = t0 - tab_w if side < 0 else t0 + tab_w
        ext = (cols[0].bottom - m1b - m1a, cols[0].bottom - m1b)
        pen.box("Metal1", min(g.left, t1) if side < 0 else g.left, ext[0],
                max(g.right, t1) if side > 0 else g.right, ext[1])
        pen.box("Metal1", t0, ext[0], t1, PIN_Y[1])
        far = t0 - T.PIN_MIN_WIDTH if side < 0 else t0 + T.PIN_MIN_WIDTH
        pins[name] = pen.box("Metal1", t0, PIN_Y[0], far, PIN_Y[1])
    # drains up into one pin bar per side (a single drain: a pin box centred on it)
    risers = {}
    for k, name in ((0, "Z_N"), (1, "Z_P")):
        ds = sorted(mn[k]["D"], key=lambda b: b.left)
        for d in ds:
            pen.box("Metal1", d.left, d.bottom, d.right, PIN_Y[1])
        xc = ds[0].center().x
        x0 = min(xc - T.PIN_MIN_WIDTH / 2, ds[0].left)
        x1 = max(xc + T.PIN_MIN_WIDTH / 2, ds[-1].right)
        pins[name] = pen.box("Metal1", x0, PIN_Y[0], x1, PIN_Y[1])
        risers[name] = ds[0]

    return pins, risers, PIN_Y


def draw_loads(layout: db.Layout, cell: db.Cell, sz: dict, pins: dict, risers: dict,
               PIN_Y: tuple) -> None:
    """The two resistors along x in the NWell band and their wiring: R1 Z_N..VDD, R2 VDD..Z_P."""
    pen = Pen(layout, cell)
    m1a, m1b = kit.rule("M1_a"), kit.rule("M1_b")
    kind, rw, rl = sz["res"]
    rot = db.DCplxTrans(1, 270, False, 0, 0)           # body x 0..l, y -w..0; A left, B right
    own = {k: [rot * b for b in v] for k, v in res_ports(kind, rw, rl, tap=False).items()}
    run = (PIN_Y[1] + m1b, PIN_Y[1] + m1b + m1a)        # Z_P run, clear of the A_N tab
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
    pen.box("Metal1", zn.left, PIN_Y[1], zn.right, a1.center().y)           # Z_N up
    # inner heads joined by a thin bar along their tops: a wide one would need M1.e below
    pen.box("Metal1", b1.left, b1.top - m1a, a2.right, b1.top)
    xm = (b1.left + a2.right) / 2
    pen.box("Metal1", xm - m1a / 2, b1.top - m1a, xm + m1a / 2, T.VDD_RAIL_Y)  # up to VDD
    zp = risers["Z_P"]
    pen.box("Metal1", zp.left, PIN_Y[1], zp.right, run[1])
    xr = b2.center().x
    pen.box("Metal1", zp.left, run[0], xr + m1a / 2, run[1])
    pen.box("Metal1", xr - m1a / 2, run[0], xr + m1a / 2, b2.center().y)


def draw_pmos_loads(layout: db.Layout, cell: db.Cell, sz: dict, pins: dict, risers: dict,
                    PIN_Y: tuple) -> None:
    """Study-only: MP1 (Z_N) and MP2 (Z_P) right of the NMOS half, gates on VBP. Each load has
    its gate bar below (a Metal1 riser left of it up to a Via1 on VBP), its source strap on
    top against the VDD rail, and its drain strap out to the right, then by Via1 onto a
    Metal2 run from the pair drain (Metal2: the runs pass under MP1 without touching it)."""
    pen = Pen(layout, cell)
    m1a, m1b = kit.rule("M1_a"), kit.rule("M1_b")
    v_h = kit.rule("V1_a") / 2
    pad_x, pad_y = v_h + kit.rule("V1_c"), v_h + kit.rule("V1_c1")   # Via1's Metal1 pad
    m2_h = v_h + kit.rule("Mn_c")                                     # Via1's Metal2 pad
    lw, ll, lng = sz["load"]
    own_d, own_p = mos_drawing("pmos", lw, ll, lng, "bottom", strap=True, tap=False)
    s_own, d_own, g_own = own_p["S"][0], own_p["D"][0], own_p["G"][0]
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
    pin_c = _snap_down((PIN_Y[0] + PIN_Y[1]) / 2)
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
    for name in ("Z_N", "Z_P"):     # Via1 in the pin, Metal2 up to the run and along it
        xc, yv = _snap_down(pins[name].center().x * T.DBU), run_y[name]
        pen.via1(xc, pin_c)
        pen.box("Metal2", xc - m2_h, pin_c - m2_h, xc + m2_h, yv + m2_h)
        pen.box("Metal2", xc - m2_h, yv - m2_h, ends[name] + m2_h, yv + m2_h)


def finish(layout: db.Layout, cell: db.Cell, pins: dict) -> None:
    """The template frame, as wide as the drawing, and the pin labels."""
    drawn = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("EXTBlock"))))
    drawn += db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Metal1"))))
    right = max(max(b.right for b in pins.values()), drawn.bbox().right) * T.DBU
    slices = math.ceil((right + 0.20) / T.SLICE_PITCH - 1e-9)
    T.draw_frame(layout, cell, slices)
    for name, b in pins.items():
        T.label(cell, layout, "Metal1", name, b)


def draw(layout: db.Layout, cell: db.Cell, i_ss: float, swing: float, nm: float,
         load: str = "rppd", centred: bool = True) -> dict:
    sz = layout_sizes(i_ss, swing, nm, load, centred)
    pins, risers, pin_y = draw_nmos_half(layout, cell, sz)
    (draw_pmos_loads if load == STUDY_PMOS else draw_loads)(layout, cell, sz, pins, risers, pin_y)
    finish(layout, cell, pins)
    return sz


def build(layout: db.Layout, name: str = CELL, i_ss: float = 50e-6, swing: float = 0.35,
          nm: float = 0.10, load: str = "rppd", centred: bool = True, **_ignored) -> db.Cell:
    """The reference cell as plain geometry (no PCell machinery needed); study points pass
    centred=False (R_D at typical 27 C, where they are simulated)."""
    cell = layout.create_cell(name)
    draw(layout, cell, i_ss, swing, nm, load, centred)
    return cell


def cdl(name: str, i_ss: float = 50e-6, swing: float = 0.35, nm: float = 0.10,
        load: str = "rppd", centred: bool = True, **_ignored) -> str:
    """The netlist of what draw() makes, for study cells (the reference's CDL is hand-written
    and a test compares it with this)."""
    sz = layout_sizes(i_ss, swing, nm, load, centred)
    pw, pl, png = sz["pair"]
    tw, tl, tng = sz["tail"]
    lines = [f".SUBCKT {name} A_P A_N Z_P Z_N VBN VBP VDD VSS",
             f"MN1 Z_N A_P S VSS sg13_lv_nmos W={pw:g}u L={pl:g}u ng={png}",
             f"MN2 Z_P A_N S VSS sg13_lv_nmos W={pw:g}u L={pl:g}u ng={png}"]
    lines += [f"MN{3 + h} S VBN VSS VSS sg13_lv_nmos W={tw:g}u L={tl:g}u ng={tng}"
              for h in range(sz["halves"])]
    if load == STUDY_PMOS:
        lw, ll, lng = sz["load"]
        lines += [f"MP{k} {z} VBP VDD VDD sg13_lv_pmos W={lw:g}u L={ll:g}u ng={lng}"
                  for k, z in ((1, "Z_N"), (2, "Z_P"))]
    else:
        kind, rw, rl = sz["res"]
        lines += [f"R1 Z_N VDD VDD {kind} w={rw:g}u l={rl:g}u",
                  f"R2 VDD Z_P VDD {kind} w={rw:g}u l={rl:g}u"]
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


class McmlBufRes(db.PCellDeclarationHelper):
    """mcml_buf_rppd / mcml_buf_rhigh: an MCML buffer with poly resistor loads."""

    def __init__(self):
        super().__init__()
        self.param("i_ss", self.TypeDouble, "Tail current I_SS (A)", default=50e-6)
        self.param("swing", self.TypeDouble, "Single-ended swing (V)", default=0.35)
        self.param("nm", self.TypeDouble, "Noise margin (V)", default=0.10)
        self.param("load", self.TypeString, "Resistor (rppd or rhigh)", default="rppd",
                   choices=[(k, k) for k in LOADS])

    def display_text_impl(self):
        return f"mcml_buf_{self.load}(I_SS={self.i_ss * 1e6:g}u, swing={self.swing:g})"

    def produce_impl(self):
        draw(self.layout, self.cell, self.i_ss, self.swing, self.nm, self.load)
