"""rppd and rhigh poly resistors drawn from the kit's rule values.

Own coordinates: the body (PolyRes) runs in y from 0 to l, x from 0 to w. GatPoly heads
abut both ends; each head carries a row of contacts exactly Sal_e from the body (the
kit's Rppd.c / Rhi.d want SalBlock to Cont at exactly that distance) and Metal1 over
them. SalBlock covers the body and overhangs it by Sal_c in x; pSD (and for rhigh also
nSD, Rhi.b) and EXTBlock cover body and heads. The kit's LVS recognises
PolyRes & EXTBlock & pSD & SalBlock (rhigh: & nSD) and measures w and l on it.
Ports: 'A' (bottom head), 'B' (top head), 'SUB' (substrate tap, when tap=True).
"""
from __future__ import annotations

import klayout.db as db

from .geometry import Drawing, contact_positions, draw_tap, on_grid, r, snap_up

KINDS = ("rppd", "rhigh")
# rule names per kind: min width, implant enclosure, EXTBlock enclosure, SalBlock-to-Cont
RULES = {
    "rppd": {"w_min": "Rppd_a", "sd_enc": "Rppd_b", "ext_enc": "Rppd_d", "sal_cont": "Rppd_c",
             "sal_len": "Rppd_e"},
    "rhigh": {"w_min": "Rhi_a", "sd_enc": "Rhi_c", "ext_enc": "Rhi_e", "sal_cont": "Rhi_d",
              "sal_len": "Rhi_f"},
}


def check_size(kind: str, w: float, l: float) -> None:
    names = RULES[kind]
    if w < r(names["w_min"]) - 1e-9:
        raise ValueError(f"{kind} w={w} below {names['w_min']}={r(names['w_min'])}")
    if l < r(names["sal_len"]) - 1e-9:
        raise ValueError(f"{kind} l={l} below {names['sal_len']}={r(names['sal_len'])}")
    if not (on_grid(w) and on_grid(l)):
        raise ValueError(f"w={w} and l={l} must be on the {r('grid')} um grid")


def res_drawing(kind: str, w: float, l: float, tap: bool = True
                ) -> tuple[Drawing, dict[str, list[db.DBox]]]:
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}")
    check_size(kind, w, l)
    w, l = round(w, 6), round(l, 6)
    names = RULES[kind]
    c, cnt_d = r("Cnt_a"), r("Cnt_d")
    sal_cont = r(names["sal_cont"])
    met_over = r(f"{kind}_met_over_cont")   # the kit's own Metal1 overlap of head contacts
    d = Drawing()

    d.add("PolyRes", 0, 0, w, l)
    head = sal_cont + c + cnt_d
    xs = contact_positions(cnt_d, w - cnt_d)
    ports: dict[str, list[db.DBox]] = {}
    for port, (y_body, sign) in (("A", (0.0, -1)), ("B", (l, 1))):
        d.add("GatPoly", 0, y_body, w, y_body + sign * head)
        cy = y_body + sign * sal_cont if sign > 0 else y_body - sal_cont - c
        for x in xs:
            d.add("Cont", x, cy, x + c, cy + c)
        ports[port] = [d.add("Metal1", min(0.0, xs[0] - r("M1_c1")), cy - met_over,
                             max(w, xs[-1] + c + r("M1_c1")), cy + c + met_over)]

    d.add("SalBlock", -r("Sal_c"), 0, w + r("Sal_c"), l)
    poly = d.bbox("GatPoly", "PolyRes")
    e = r(names["sd_enc"])
    implants = ("pSD", "nSD") if kind == "rhigh" else ("pSD",)
    for name in implants:
        d.add(name, poly.left - e, poly.bottom - e, poly.right + e, poly.top + e)
    e = r(names["ext_enc"])
    ext = d.add("EXTBlock", poly.left - e, poly.bottom - e, poly.right + e, poly.top + e)
    if tap:   # substrate tap beside the body: its pSD keeps EXTB.c from the EXTBlock
        x0 = snap_up(ext.right + r("EXTB_c") + r("pSD_c"))
        ports["SUB"] = [draw_tap(d, x0, snap_up(l / 2), "sub")]
    return d, ports


def draw_res(layout: db.Layout, cell: db.Cell, kind: str, w: float, l: float, tap: bool = True,
             trans: db.DCplxTrans | None = None) -> dict[str, list[db.DBox]]:
    """Draw an rppd or rhigh into `cell`; returns port Metal1 boxes (um) after `trans`."""
    d, ports = res_drawing(kind, w, l, tap)
    t = trans or db.DCplxTrans()
    d.emit(layout, cell, t)
    return {k: [t * b for b in v] for k, v in ports.items()}


def res_ports(kind: str, w: float, l: float, tap: bool = True) -> dict[str, list[db.DBox]]:
    return res_drawing(kind, w, l, tap)[1]
