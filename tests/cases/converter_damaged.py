"""The CML-to-CMOS converter and a damaged copy, built by code from the good cell: the
input pair's gates swapped (MN1, the mirror's diode side, on A_N; MN2, the side that
drives the output inverters, on A_P), so Z is the complement of A; and the output stage
fed from the wrong side of the pair (the inverters on the mirror's diode node XN, not on
its output Y)."""
from __future__ import annotations

from pathlib import Path

from mcml.cells import load_cell, new_layout
from mcml.stage.converter import draw_converter

CONVERTER = "mcml_c2c_1"


def good(out: Path, name: str = CONVERTER) -> Path:
    layout = new_layout()
    load_cell(name).build(layout)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def pair_swapped(out: Path) -> Path:
    cell = load_cell(CONVERTER)
    layout = new_layout()
    top = layout.create_cell(CONVERTER)
    draw_converter(layout, top, cell.sizes(), inputs=("A_N", "A_P"))
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def output_from_diode(out: Path) -> Path:
    cell = load_cell(CONVERTER)
    layout = new_layout()
    top = layout.create_cell(CONVERTER)
    draw_converter(layout, top, cell.sizes(), tap="Z_N")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def rows(**change) -> dict:
    """A converter run as mcml/grader/converter.run returns it, at one condition, with
    figures inside every limit of the datasheet; `change` overrides fields of the row
    (z, q, i, duty, tpd_lh, tpd_hl, ...) to put one out of its limit."""
    from mcml.grader.converter import DATA
    vdd = 1.2
    row = {"corner": "typical", "temp": 27, "vdd": vdd, "ok": True, "error": None,
           "z": [vdd - 0.01 if b else 0.01 for b in DATA],
           "q": [vdd if b else 0.0 for b in DATA],
           "i": [-50e-6] * len(DATA), "duty": [0.50, 0.51, 0.49],
           "tpd_lh": 150e-12, "tpd_hl": 160e-12}
    row.update(change)
    return {"expected": list(DATA), "rows": [row], "data": list(DATA)}
