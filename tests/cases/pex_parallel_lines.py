"""Two long parallel Metal1 lines over bare substrate (field oxide), drawn by code: the
structure whose capacitance the kit's parasitic data predicts (tests/test_pex_lines.py).

Line A lies below line B, both LENGTH long, WIDTH wide, SPACE apart. Each line is a wire
from a port to the gate of a small NMOS (our PCell), A's port at the left end and B's at
the right, so an R extraction has a wire to cut (Magic 8.3's extresist crashes on a wire
with a port at each end and no device). The NMOS sources and drains are ports SA, DA, SB,
DB; a substrate tap labelled VSS sits far off (DISTANCE_TAP) and names the substrate."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from mcml import kit
from mcml.devices.mos import draw_mos, mos_ports
from mcml.template import box

CELL = "pex_parallel_lines"
LENGTH = 100.0
WIDTH = 0.5
SPACE = 0.5
DISTANCE_TAP = 20.0
PORT = 0.5          # pin shape at the driven end of a line
LOAD_W, LOAD_L = 1.0, kit.rule("Gat_a")     # the NMOS whose gate ends each line


def _label(cell, layout, layer, name, rect_um):
    """Pin shape on .pin (Magic's port) and text on .text (KLayout's net name)."""
    b = box(*rect_um)
    cell.shapes(layout.layer(*kit.layer(f"{layer}.pin"))).insert(b)
    cell.shapes(layout.layer(*kit.layer(f"{layer}.text"))).insert(
        db.Text(name, db.Trans(b.center())))


def draw(layout: db.Layout, top_name: str = CELL, space: float = SPACE) -> db.Cell:
    cell = layout.create_cell(top_name)

    def rect(name, *xy):
        cell.shapes(layout.layer(*kit.layer(name))).insert(box(*xy))

    for name, y0 in (("A", 0.0), ("B", WIDTH + space)):
        rect("Metal1", 0.0, y0, LENGTH, y0 + WIDTH)
        yc = y0 + WIDTH / 2
        gate = mos_ports("nmos", LOAD_W, LOAD_L, tap=False)["G"][0]
        if name == "A":   # port left, NMOS right, its gate pointing left onto the line end
            _label(cell, layout, "Metal1", name, (0.0, y0, PORT, y0 + WIDTH))
            g = db.DCplxTrans(1, 90, False, 0, 0) * gate
            trans = db.DCplxTrans(1, 90, False, LENGTH - g.left, yc - g.center().y)
        else:             # port right, NMOS left, gate pointing right
            _label(cell, layout, "Metal1", name, (LENGTH - PORT, y0, LENGTH, y0 + WIDTH))
            g = db.DCplxTrans(1, -90, False, 0, 0) * gate
            trans = db.DCplxTrans(1, -90, False, -g.right, yc - g.center().y)
        ports = draw_mos(layout, cell, "nmos", LOAD_W, LOAD_L, tap=False, trans=trans)
        for pin in ("S", "D"):
            b = ports[pin][0]
            _label(cell, layout, "Metal1", f"{pin}{name}", (b.left, b.bottom, b.right, b.top))
    # substrate tap: Activ + pSD + one contact + Metal1, labelled VSS
    cnt, enc = kit.rule("Cnt_a"), kit.rule("Cnt_c")
    tap = cnt + 2 * enc + 0.2
    tx0, ty0 = 0.0, -DISTANCE_TAP - tap
    rect("Activ", tx0, ty0, tx0 + tap, ty0 + tap)
    rect("pSD", tx0 - 0.1, ty0 - 0.1, tx0 + tap + 0.1, ty0 + tap + 0.1)
    c0 = (tap - cnt) / 2
    rect("Cont", tx0 + c0, ty0 + c0, tx0 + c0 + cnt, ty0 + c0 + cnt)
    rect("Metal1", tx0, ty0, tx0 + tap, ty0 + tap)
    _label(cell, layout, "Metal1", "VSS", (tx0, ty0, tx0 + tap, ty0 + tap))
    cell.shapes(layout.layer(*kit.layer("prBoundary"))).insert(cell.bbox())
    return cell


def build(out_dir: Path, space: float = SPACE) -> Path:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, space=space)
    gds = out_dir / f"{CELL}.gds"
    layout.write(str(gds))
    return gds


def double_count(netlist: str, ground: str = "VSS") -> str:
    """A damaged netlist: every coupling capacitor also copied to `ground` from both ends,
    as Magic 8.3's extresist does (the error mcml.harness.pex removes)."""
    out, n = [], 0
    for line in netlist.splitlines():
        out.append(line)
        w = line.split()
        if w and w[0][0].upper() == "C" and ground not in w[1:3]:
            out += [f"Cdup{n} {w[1]} {ground} {w[3]}", f"Cdup{n + 1} {w[2]} {ground} {w[3]}"]
            n += 2
    return "\n".join(out) + "\n"
