"""Damaged copies of the series-gated cells (cells/<name>/), built by code from the good
cell: two inputs swapped (the lower pair's input with an upper one: for AND2 A with B, for
MUX2 the select with a data input), an inner node of the stack cut, Metal2 drawn
against a pin's Via1 landing, and Metal2 boxing a pin in (Mn_b from it, so the landing
stays free) so that no Via2 reaches a Metal3 track."""
from __future__ import annotations

import importlib.util
from pathlib import Path

import klayout.db as db
import yaml

from mcml import kit, template as T
from mcml.bench import _pairs
from mcml.cells import write_cell
from mcml.stage.series_checks import CELLS
from tests.cases.views_damage import labels_renamed, labels_swapped


def series_cells() -> list[str]:
    """Every combinational cell folder drawn by the series generator (its cell.py names
    LOWER); the sequential ones (the latch) have their own checks (tests/test_lab3.py)."""
    out = []
    for folder in sorted(CELLS.iterdir()):
        f = folder / "cell.py"
        if (f.is_file() and "mcml.stage.series" in f.read_text()
                and yaml.safe_load((folder / "datasheet.yaml").read_text())["kind"]
                == "combinational"):
            out.append(folder.name)
    return out


def good(name: str, out: Path) -> Path:
    return write_cell(name, out)


def swap_pair(name: str) -> tuple[str, str]:
    """(lower-pair input, first other input): the two inputs the damage swaps."""
    spec = importlib.util.spec_from_file_location(f"cell_{name}", CELLS / name / "cell.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    lower = mod.LOWER[0][:-2]
    ds = yaml.safe_load((CELLS / name / "datasheet.yaml").read_text())
    other = next(p for p in _pairs(ds["pins"]["inputs"]) if p != lower)
    return lower, other


def _texts(layout: db.Layout, cell: db.Cell):
    shapes = cell.shapes(layout.layer(*kit.layer("Metal1.text")))
    return shapes, [s for s in shapes.each() if s.is_text()]


def inputs_swapped(src: Path, out: Path, a: str, b: str) -> Path:
    """The labels of input pairs a and b exchanged (both polarities)."""
    return labels_renamed(src, _top(src), {a + "_P": b + "_P", b + "_P": a + "_P",
                                           a + "_N": b + "_N", b + "_N": a + "_N"}, out)


def outputs_swapped(src: Path, out: Path) -> Path:
    """Z_P and Z_N labels exchanged: the cell computes the complement of its datasheet."""
    return labels_swapped(src, _top(src), "Z_P", "Z_N", out)


def _top(src: Path) -> str:
    layout = db.Layout()
    layout.read(str(src))
    return layout.top_cell().name


def inner_node_cut(src: Path, out: Path) -> Path:
    """An inner node of the stack cut: of the Metal2 runs on the MID and HI tracks (where
    the lower drains X1, X2 meet the upper sources), the one with the most Via1 that has
    none under an output pin (those runs carry Z) is cut between its two rightmost vias."""
    layout = db.Layout()
    layout.read(str(src))
    cell = layout.top_cell()
    m2_layer = layout.layer(*kit.layer("Metal2"))
    m2 = db.Region(cell.shapes(m2_layer)).merged()
    vias = db.Region(cell.shapes(layout.layer(*kit.layer("Via1"))))
    _, texts = _texts(layout, cell)
    pins = db.Region(cell.shapes(layout.layer(*kit.layer("Metal1.pin"))))
    out_x = []
    for s in texts:
        if s.text.string.startswith("Z_"):
            p = s.text.trans.disp
            b = pins.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).bbox()
            out_x.append((b.left, b.right))
    band = (T.um(T.PIN_BAND_Y0 + kit.rule("Mn_a")), T.um(T.PIN_BAND_Y1))   # above LO
    best = None
    for run in m2.each():
        bb = run.bbox()
        if not (band[0] < bb.center().y < band[1]) or bb.height() > T.um(0.5):
            continue
        xs = sorted(v.bbox().center().x for v in vias.interacting(db.Region(run)).each())
        if any(lo <= x <= hi for x in xs for lo, hi in out_x):
            continue
        if best is None or len(xs) > len(best[1]):
            best = (bb, xs)
    bb, xs = best
    xm = (xs[-2] + xs[-1]) // 2
    gap = db.Region(db.Box(xm - T.um(0.15), bb.bottom - 10, xm + T.um(0.15), bb.top + 10))
    cell.shapes(m2_layer).clear()
    cell.shapes(m2_layer).insert(m2 - gap)
    layout.write(str(out))
    return out


def _pin_box(layout: db.Layout, cell: db.Cell, pin: str) -> db.Box:
    _, texts = _texts(layout, cell)
    pos = next(s.text.trans.disp for s in texts if s.text.string == pin)
    pins = db.Region(cell.shapes(layout.layer(*kit.layer("Metal1.pin"))))
    return pins.interacting(db.Region(db.Box(pos.x - 1, pos.y - 1, pos.x + 1, pos.y + 1))).bbox()


def metal2_at_pin(src: Path, out: Path, pin: str) -> Path:
    """A Metal2 stub 0.1 um beside pin's box (closer than Mn_b to its Via1 landing)."""
    layout = db.Layout()
    layout.read(str(src))
    cell = layout.top_cell()
    box = _pin_box(layout, cell, pin)
    stub = db.Box(box.right + 100, box.bottom, box.right + 100 + T.um(0.2), box.top)
    cell.shapes(layout.layer(*kit.layer("Metal2"))).insert(stub)
    layout.write(str(out))
    return out


def metal2_boxing_pin(src: Path, out: Path, pin: str) -> Path:
    """Metal2 runs exactly Mn_b below and above pin's box, past its ends: the Via1
    landing keeps Mn_b, but a Via2 fits only over the pin itself, where no Metal3 track
    of the block passes."""
    layout = db.Layout()
    layout.read(str(src))
    cell = layout.top_cell()
    box = _pin_box(layout, cell, pin)
    mn_b, w = T.um(kit.rule("Mn_b")), T.um(kit.rule("Mn_a"))
    x0, x1 = box.left - mn_b - w, box.right + mn_b + w
    m2 = cell.shapes(layout.layer(*kit.layer("Metal2")))
    m2.insert(db.Box(x0, box.bottom - mn_b - w, x1, box.bottom - mn_b))
    m2.insert(db.Box(x0, box.top + mn_b, x1, box.top + mn_b + w))
    layout.write(str(out))
    return out
