"""A tiny test cell drawn with klayout.db rectangles: one NMOS and one rppd in series.

Pins: R (resistor's free head), D (drain = other head), G (gate), VSS (source + tap).
Built by code for the harness tests; never committed as GDS. Device sizes are module
constants so the schematic reference run uses the same numbers as the drawing."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from mcml import kit
from mcml.template import box

CELL = "harness_nmos_rppd"
NMOS_W, NMOS_L = 1.0, kit.rule("Gat_a")
RPPD_W, RPPD_L = kit.rule("Rppd_a"), 2.0
PINS = ("R", "D", "G", "VSS")

CDL = f"""\
.SUBCKT {CELL} R D G VSS
MN1 D G VSS VSS sg13_lv_nmos W={NMOS_W}u L={NMOS_L}u
R1 R D VSS rppd w={RPPD_W}u l={RPPD_L}u
.ENDS
"""


def _label(cell, layout, name, rect_um):
    """Pin shape on .pin (Magic's port) and text on .text (KLayout LVS net name)."""
    pin = layout.layer(*kit.layer("Metal1.pin"))
    txt = layout.layer(*kit.layer("Metal1.text"))
    b = box(*rect_um)
    cell.shapes(pin).insert(b)
    cell.shapes(txt).insert(db.Text(name, db.Trans(b.center())))


def draw(layout: db.Layout, top_name: str = CELL, rppd_l: float = RPPD_L) -> db.Cell:
    """rppd_l other than RPPD_L makes a damaged copy (layout no longer fits CDL)."""
    cell = layout.create_cell(top_name)
    L = {n: layout.layer(*kit.layer(n)) for n in
         ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "SalBlock", "EXTBlock", "PolyRes",
          "prBoundary")}

    def rect(name, *xy):
        cell.shapes(L[name]).insert(box(*xy))

    cnt = kit.rule("Cnt_a")          # contact size
    act_enc = kit.rule("Cnt_c")      # Activ over Cont
    cnt_gate = kit.rule("Cnt_f")     # Cont on Activ to gate
    poly_enc = kit.rule("Cnt_d")     # GatPoly over Cont
    cnt_sp = kit.rule("Cnt_b")
    endcap = kit.rule("Gat_c")       # gate poly beyond Activ
    m1_end = kit.rule("M1_c1")       # Metal1 end-of-line over Cont

    # NMOS: Activ 0..ax, gate at gx0..gx1, contact columns left (S) and right (D)
    sd = act_enc + cnt + cnt_gate
    gx0, gx1 = sd, sd + NMOS_L
    ax = gx1 + sd
    rect("Activ", 0, 0, ax, NMOS_W)
    rect("GatPoly", gx0, -endcap, gx1, NMOS_W + endcap)
    n_cnt = int((NMOS_W - 2 * act_enc + cnt_sp) // (cnt + cnt_sp))
    y_first = (NMOS_W - n_cnt * cnt - (n_cnt - 1) * cnt_sp) / 2
    ys = [y_first + i * (cnt + cnt_sp) for i in range(n_cnt)]
    for x0 in (act_enc, ax - act_enc - cnt):
        for y0 in ys:
            rect("Cont", x0, y0, x0 + cnt, y0 + cnt)
        rect("Metal1", x0 - m1_end, ys[0] - m1_end, x0 + cnt + m1_end, ys[-1] + cnt + m1_end)
    # Gate contact pad above the Activ
    gc = (gx0 + gx1) / 2
    pad = cnt + 2 * poly_enc
    py0 = NMOS_W + 0.40
    rect("GatPoly", gc - pad / 2, NMOS_W + endcap, gc + pad / 2, py0 + pad)
    rect("Cont", gc - cnt / 2, py0 + poly_enc, gc + cnt / 2, py0 + poly_enc + cnt)
    # Metal1 wider than the pad so it meets the minimum Metal1 area (M1_g)
    g_m1 = (gc - pad / 2 - 0.05, py0 + poly_enc - m1_end, gc + pad / 2 + 0.05,
            py0 + poly_enc + cnt + m1_end)
    rect("Metal1", *g_m1)
    _label(cell, layout, "G", g_m1)

    # Substrate tap left of the NMOS, tied to the source by Metal1 (VSS)
    tx1 = -0.45
    tap = 0.36                       # square tap, above the minimum Activ area (Act_d)
    tx0 = tx1 - tap
    ty0 = 0.30
    rect("Activ", tx0, ty0, tx1, ty0 + tap)
    rect("pSD", tx0 - 0.10, ty0 - 0.10, tx1 + 0.10, ty0 + tap + 0.10)
    c0 = (tap - cnt) / 2
    rect("Cont", tx0 + c0, ty0 + c0, tx0 + c0 + cnt, ty0 + c0 + cnt)
    rect("Metal1", tx0, ty0, act_enc + cnt + m1_end, ty0 + tap)
    _label(cell, layout, "VSS", (tx0, ty0, tx1, ty0 + tap))

    # rppd: body along y, heads of GatPoly at both ends with one contact each
    rx0 = ax + 1.0
    rx1 = rx0 + RPPD_W
    y_lo, y_hi = 0.0, rppd_l
    head = kit.rule("Sal_e") + cnt + poly_enc       # SalBlock-to-contact gap + contact + enclosure
    sal_over, psd_over = kit.rule("Sal_c"), kit.rule("Rppd_b")
    rect("PolyRes", rx0, y_lo, rx1, y_hi)
    rect("SalBlock", rx0 - sal_over, y_lo, rx1 + sal_over, y_hi)
    rect("GatPoly", rx0, y_lo - head, rx1, y_lo)
    rect("GatPoly", rx0, y_hi, rx1, y_hi + head)
    rect("EXTBlock", rx0 - psd_over, y_lo - head - psd_over, rx1 + psd_over, y_hi + head + psd_over)
    rect("pSD", rx0 - psd_over, y_lo - head - psd_over, rx1 + psd_over, y_hi + head + psd_over)
    rc = (rx0 + rx1) / 2
    cy_lo = y_lo - kit.rule("Sal_e") - cnt
    cy_hi = y_hi + kit.rule("Sal_e")
    for cy in (cy_lo, cy_hi):
        rect("Cont", rc - cnt / 2, cy, rc + cnt / 2, cy + cnt)
    # Bottom head joins the drain; top head is pin R
    d_m1_x0 = ax - act_enc - cnt - m1_end
    rect("Metal1", d_m1_x0, cy_lo - m1_end, rc + cnt / 2 + m1_end, cy_lo + cnt + m1_end)
    rect("Metal1", d_m1_x0, cy_lo - m1_end, d_m1_x0 + cnt + 2 * m1_end, ys[0] + cnt)
    _label(cell, layout, "D", (ax - act_enc - cnt - m1_end, ys[1], ax - act_enc + m1_end,
                               ys[1] + cnt))
    r_m1 = (rc - cnt / 2 - m1_end - 0.05, cy_hi - m1_end, rc + cnt / 2 + m1_end + 0.05,
            cy_hi + cnt + m1_end)
    rect("Metal1", *r_m1)
    _label(cell, layout, "R", r_m1)

    bbox = cell.bbox()
    cell.shapes(L["prBoundary"]).insert(bbox)
    return cell


def build(out_dir: Path, rppd_l: float = RPPD_L) -> tuple[Path, Path]:
    """Write <out_dir>/<CELL>.gds and .cdl; return their paths."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, rppd_l=rppd_l)
    gds, cdl = out_dir / f"{CELL}.gds", out_dir / f"{CELL}.cdl"
    layout.write(str(gds))
    cdl.write_text(CDL)
    return gds, cdl


def build_hierarchical(out_dir: Path, top_name: str = "harness_wrap") -> Path:
    """Two instances of the cell under a top cell with no pins of its own."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    child = draw(layout)
    top = layout.create_cell(top_name)
    pitch = child.bbox().width() + 2000
    for i in range(2):
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(i * pitch, 0))))
    gds = out_dir / f"{top_name}.gds"
    layout.write(str(gds))
    return gds
