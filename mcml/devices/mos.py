"""sg13_lv_nmos / sg13_lv_pmos drawn from the kit's rule values.

Own coordinates: Activ runs in x from 0; gates are vertical GatPoly stripes; each
finger's channel spans y = 0 to w/ng. Fingers narrower than a contact get a dogbone
(Activ widened only around the contacts).
S/D contact columns alternate S, D, S, ... left to right (column 0 is a source).
The gate contact bar (GatPoly + one Cont per finger + Metal1) sits above the Activ
(gate='top') or below it (gate='bottom', the whole device mirrored about the channel
centre line). With strap=True and ng > 1, Metal1 straps join the S columns (on the far
side from the gate) and the D columns (between Activ and the gate bar).
"""
from __future__ import annotations

import klayout.db as db

from .geometry import Drawing, contact_positions, draw_tap, grow_to_area, on_grid, r, snap, snap_up

KINDS = ("nmos", "pmos")
MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def check_size(w: float, l: float, ng: int) -> float:
    """Finger width w/ng; raises ValueError when the kit's rules cannot be met."""
    if ng < 1:
        raise ValueError("ng must be >= 1")
    wf = w / ng
    if l < r("Gat_a") - 1e-9:
        raise ValueError(f"l={l} below Gat_a={r('Gat_a')}")
    if wf < r("Act_a") - 1e-9:
        raise ValueError(f"finger width w/ng={wf:.4g} below Act_a={r('Act_a')}")
    if not (on_grid(wf) and on_grid(l)):
        raise ValueError(f"w/ng={wf:.6g} and l={l} must be on the {r('grid')} um grid")
    return round(wf, 6)


def mos_drawing(kind: str, w: float, l: float, ng: int = 1, gate: str = "top",
                strap: bool = True, tap: bool = True) -> tuple[Drawing, dict[str, list[db.DBox]]]:
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}")
    if gate not in ("top", "bottom"):
        raise ValueError("gate must be 'top' or 'bottom'")
    wf = check_size(w, l, ng)
    l = round(l, 6)
    c, cnt_c = r("Cnt_a"), r("Cnt_c")
    m1b, m1c1 = r("M1_b"), r("M1_c1")
    d = Drawing()

    sd_h = max(wf, c + 2 * cnt_c)           # Activ height under an S/D contact
    dogbone = sd_h > wf + 1e-9              # narrow finger: widen Activ only at the contacts
    # gate-to-contact: Cnt.f; with a dogbone the widened Activ must also keep Gat.d from the gate
    gc = snap_up(max(r("Cnt_f"), r("Gat_d") + cnt_c) if dogbone else r("Cnt_f"))
    ext = snap_up(max(r("Act_c"), gc + c + cnt_c))     # Activ beyond the outer gates
    pitch = round(l + 2 * gc + c, 6)
    length = round(2 * ext + ng * l + (ng - 1) * (2 * gc + c), 6)
    yc = wf / 2
    ay0, ay1 = snap(yc - sd_h / 2), snap(yc - sd_h / 2) + sd_h

    d.add("Activ", 0, 0, length, wf)
    cols_x = [round(ext - gc - c + i * pitch, 6) for i in range(ng + 1)]
    if dogbone:
        for x in cols_x:
            d.add("Activ", x - cnt_c, ay0, x + c + cnt_c, ay1)

    # S/D contact columns and their Metal1 (enclosure M1.c at the sides, M1.c1 at the ends)
    ys = contact_positions(ay0 + cnt_c, ay1 - cnt_c)
    col_y0, col_y1 = ys[0] - m1c1, ys[-1] + c + m1c1
    columns = []
    for x in cols_x:
        for y in ys:
            d.add("Cont", x, y, x + c, y + c)
        columns.append(db.DBox(x, col_y0, x + c, col_y1))

    strap_w = r("M1_a")
    use_strap = strap and ng > 1
    sd_x0, sd_x1 = cols_x[0], cols_x[-1] + c
    if use_strap:
        d_strap = db.DBox(sd_x0, col_y1 + m1b, sd_x1, col_y1 + m1b + strap_w)
        s_strap = db.DBox(sd_x0, col_y0 - m1b - strap_w, sd_x1, col_y0 - m1b)
        for i, col in enumerate(columns):
            if i % 2 == 0:   # source column reaches down to the S strap
                columns[i] = db.DBox(col.left, s_strap.bottom, col.right, col.top)
            else:            # drain column reaches up to the D strap
                columns[i] = db.DBox(col.left, col.bottom, col.right, d_strap.top)
        d.add_box("Metal1", d_strap)
        d.add_box("Metal1", s_strap)
        top_metal = d_strap.top
    else:
        # a lone column must still meet the Metal1 minimum area: stretch it away from the gate
        columns = [grow_to_area(col, r("M1_d"), "down") for col in columns]
        top_metal = col_y1
    for col in columns:
        d.add_box("Metal1", col)

    # gate bar: contacts Cnt.e above Activ and M1.b above the highest S/D metal
    gy0 = snap_up(max(ay1 + r("Cnt_e"), top_metal + m1b))
    gates_x = [round(ext + i * pitch, 6) for i in range(ng)]
    pad_half = c / 2 + r("Cnt_d")
    bar_x0 = min(gates_x[0], snap(gates_x[0] + l / 2 - pad_half))
    bar_x1 = max(gates_x[-1] + l, snap(gates_x[-1] + l / 2 + pad_half))
    bar = d.add("GatPoly", bar_x0, gy0 - r("Cnt_d"), bar_x1, gy0 + c + r("Cnt_d"))
    for gx in gates_x:
        d.add("GatPoly", gx, -r("Gat_c"), gx + l, bar.bottom)   # Gat.c end cap below the channel
        cx = snap(gx + l / 2 - c / 2)
        d.add("Cont", cx, gy0, cx + c, gy0 + c)
    gcx = [snap(gx + l / 2 - c / 2) for gx in gates_x]
    g_metal = grow_to_area(db.DBox(gcx[0] - m1c1, gy0, gcx[-1] + c + m1c1, gy0 + c), r("M1_d"), "x")
    d.add_box("Metal1", g_metal)

    activ = d.bbox("Activ")
    ports: dict[str, list[db.DBox]] = {
        "S": [s_strap] if use_strap else columns[0::2],
        "D": [d_strap] if use_strap else columns[1::2],
        "G": [g_metal],
    }
    if kind == "pmos":
        # pSD.i: pSD encloses the PFET gate (and so its Activ) by pSD_i
        psd = d.add("pSD", activ.left - r("pSD_i"), activ.bottom - r("pSD_i"),
                    activ.right + r("pSD_i"), activ.top + r("pSD_i"))
        if tap:   # n+ NWell tap: pSD.d1 from the pSD, Act.b from the device Activ
            x0 = snap_up(max(psd.right + r("pSD_d1"), activ.right + r("Act_b")))
            ports["B"] = [draw_tap(d, x0, snap(yc), "well")]
        nw = d.bbox("Activ")
        e = r("NW_c")   # NWell enclosure of P+ Activ (also covers the n+ tap, NW.e < NW.c)
        d.add("NWell", nw.left - e, nw.bottom - e, nw.right + e, nw.top + e)
    elif tap:   # p+ substrate tap: its pSD keeps pSD.d from the N+ Activ and pSD.j from the gate
        x0 = snap_up(activ.right + max(r("pSD_d"), r("pSD_j") - ext) + r("pSD_c"))
        ports["B"] = [draw_tap(d, x0, snap(yc), "sub")]

    if gate == "bottom":   # mirror about the channel centre line: the gate bar goes below
        t = db.DCplxTrans(1, 0, True, 0, wf)   # y -> wf - y
        mirrored = Drawing()
        for name, boxes in d.boxes.items():
            for b in boxes:
                mirrored.add_box(name, t * b)
        d = mirrored
        ports = {k: [t * b for b in v] for k, v in ports.items()}
    return d, ports


def draw_mos(layout: db.Layout, cell: db.Cell, kind: str, w: float, l: float, ng: int = 1,
             gate: str = "top", strap: bool = True, tap: bool = True,
             trans: db.DCplxTrans | None = None) -> dict[str, list[db.DBox]]:
    """Draw a MOS into `cell`; returns port Metal1 boxes (um) after `trans`."""
    d, ports = mos_drawing(kind, w, l, ng, gate, strap, tap)
    t = trans or db.DCplxTrans()
    d.emit(layout, cell, t)
    return {k: [t * b for b in v] for k, v in ports.items()}


def mos_ports(kind: str, w: float, l: float, ng: int = 1, gate: str = "top",
              strap: bool = True, tap: bool = True) -> dict[str, list[db.DBox]]:
    """Where S, D, G (and B when tap) Metal1 sit, in the device's own coordinates."""
    return mos_drawing(kind, w, l, ng, gate, strap, tap)[1]
