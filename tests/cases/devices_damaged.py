"""Damaged copies of a small good device layout, each built by code from the good one.

The good layout (SMALL) is one NMOS and one rppd from devices_array, flattened into
its top cell. Every damage is a single, named edit; the checks must catch each one:
  gat_b      a GatPoly stub Gat_b - grid from the NMOS gate        -> DRC Gat.b
  m1_b       a Metal1 stub M1_b - grid from the gate's Metal1      -> DRC M1.b
  no_contact the only contact of the gate net removed             -> LVS mismatch
  wrong_size layout as drawn, CDL says the NMOS is W=2u not 1u    -> LVS mismatch
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from mcml import kit
from mcml.devices.geometry import r

from . import devices_array as A

SMALL = [A.Variant("nmos", 1.0, 0.13, 1, "top"), A.Variant("rppd", 0.5, 2.0)]
GATE_NET = "G0"


def _layer(layout: db.Layout, name: str) -> int:
    return layout.layer(*kit.layer(name))


def good(top: str) -> tuple[db.Layout, db.Cell]:
    layout, _ = A.build(SMALL, top)
    cell = layout.top_cell()
    cell.flatten(True)
    return layout, cell


def _um(layout: db.Layout, x: float) -> int:
    return int(round(x / layout.dbu))


def _net_metal(layout: db.Layout, cell: db.Cell, net: str) -> db.Polygon:
    """The Metal1 polygon carrying the label `net`."""
    texts = [s.text for s in cell.shapes(_layer(layout, "Metal1.text")).each() if s.is_text()]
    pos = next(t.trans.disp for t in texts if t.string == net)
    metal = db.Region(cell.shapes(_layer(layout, "Metal1"))).merged()
    hits = [p for p in metal.each() if p.inside(db.Point(pos.x, pos.y))]
    assert len(hits) == 1, f"no single Metal1 polygon under label {net}"
    return hits[0]


def _stub_right_of(layout: db.Layout, cell: db.Cell, layer: str, poly: db.Polygon,
                   space: float) -> None:
    """A square of the layer's minimum area, `space` to the right of poly's top-right."""
    side = _um(layout, 0.3)
    bb = poly.bbox()
    x0 = bb.right + _um(layout, space)
    cell.shapes(_layer(layout, layer)).insert(db.Box(x0, bb.top - side, x0 + side, bb.top))


def gat_b(top: str = "devices_gat_b") -> db.Layout:
    layout, cell = good(top)
    activ = db.Region(cell.shapes(_layer(layout, "Activ")))
    poly = db.Region(cell.shapes(_layer(layout, "GatPoly"))).merged().interacting(activ)
    gate = max(poly.each(), key=lambda p: p.bbox().right)
    _stub_right_of(layout, cell, "GatPoly", gate, r("Gat_b") - r("grid"))
    return layout


def m1_b(top: str = "devices_m1_b") -> db.Layout:
    layout, cell = good(top)
    _stub_right_of(layout, cell, "Metal1", _net_metal(layout, cell, GATE_NET),
                   r("M1_b") - r("grid"))
    return layout


def no_contact(top: str = "devices_no_contact") -> db.Layout:
    layout, cell = good(top)
    metal = db.Region(_net_metal(layout, cell, GATE_NET))
    conts = cell.shapes(_layer(layout, "Cont"))
    under = [s for s in conts.each() if not (db.Region(s.polygon) & metal).is_empty()]
    assert len(under) == 1, f"gate net should have exactly one contact, has {len(under)}"
    conts.erase(under[0])
    return layout


def wrong_size_cdl(top: str) -> str:
    return A.cdl(SMALL, top, override={0: {"w": 2.0}})


def write(layout: db.Layout, out_dir: Path) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{layout.top_cell().name}.gds"
    layout.write(str(path))
    return path
