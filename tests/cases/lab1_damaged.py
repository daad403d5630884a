"""Damaged copies of the lab 1 reference, built by code from the good cell."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from mcml import kit, template as T
from mcml.cells import write_cell

LAB = Path(__file__).resolve().parents[2] / "cells" / "mcml_buf_pmos_1"


def good(out: Path, name: str = "mcml_buf_pmos_1") -> Path:
    return write_cell("mcml_buf_pmos_1", out, top=name)


def without_vbp_via(src: Path, out: Path) -> Path:
    """The Via1 that joins the load gates to the VBP track removed: the gates float."""
    layout = db.Layout()
    layout.read(str(src))
    cell = layout.top_cell()
    via = layout.layer(*kit.layer("Via1"))
    band = T.box(0, T.VBP_Y - 0.2, 1e3, T.VBP_Y + 0.2)
    for shape in list(cell.shapes(via).each()):
        if shape.box.inside(band):
            cell.shapes(via).erase(shape)
    layout.write(str(out))
    return out


def pins_bridged(src: Path, out: Path) -> Path:
    """Metal1 drawn between the Z_N and Z_P pins, a gap under M1.b: shorts and spacing."""
    layout = db.Layout()
    layout.read(str(src))
    cell = layout.top_cell()
    pins = {}
    text = layout.layer(*kit.layer("Metal1.text"))
    for s in cell.shapes(text).each():
        pins[s.text.string] = s.text.trans.disp
    a, b = sorted((pins["Z_N"].x, pins["Z_P"].x))
    y = pins["Z_N"].y
    # a sliver 0.1 um wide floating between the pins: below M1.a and M1.b on both sides
    xm = (a + b) // 2
    cell.shapes(layout.layer(*kit.layer("Metal1"))).insert(db.Box(xm - 50, y - 100, xm + 50, y + 100))
    layout.write(str(out))
    return out


def cdl_with_wrong_load(out: Path) -> Path:
    """The CDL with the loads 50 % wider than drawn."""
    text = (LAB / "mcml_buf_pmos_1.cdl").read_text()
    text = re.sub(r"(MP\d .* W=)([\d.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) * 1.5:g}u", text)
    out.write_text(text)
    return out


def zn_load_narrowed(cdl: str, w: str = "0.6u") -> str:
    """The CDL with only Z_N's load made narrower: Z_N swings wider than Z_P, so a bench
    that reads Z_P alone passes it."""
    out = re.sub(r"^(MP\S*\s+Z_N\s.*?)W=\S+", rf"\g<1>W={w}", cdl, flags=re.M)
    if out == cdl:
        raise ValueError("no load on Z_N in this CDL")
    return out
