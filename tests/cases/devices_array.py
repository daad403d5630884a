"""One layout holding every device variant the device tests check, and its hand-written CDL.

Each variant is its own cell, placed on a grid in the top cell with its own labelled
nets (Metal1.text + Metal1.pin at the top level). NMOS and resistor bodies are the
substrate: every one of them carries a substrate tap labelled SUB. Each PMOS has its own
NWell with its own tap, net B<k>.
The CDL is written from the intended parameters (VARIANTS), never from the layout.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from mcml.devices import mos, resistor
from mcml.devices.geometry import label_port, r
from mcml.template import DBU

TOP = "devices_array"
GAP = 3.0      # um between variants: far beyond every well/implant spacing


@dataclass(frozen=True)
class Variant:
    kind: str           # nmos, pmos, rppd, rhigh
    w: float
    l: float
    ng: int = 1
    gate: str = "top"

    @property
    def is_mos(self) -> bool:
        return self.kind in mos.KINDS

    def cell_name(self) -> str:
        f = lambda x: f"{x:g}".replace(".", "p")
        extra = f"_ng{self.ng}_{self.gate}" if self.is_mos else ""
        return f"{self.kind}_w{f(self.w)}_l{f(self.l)}{extra}"


def variants() -> list[Variant]:
    out = []
    for i, (kind, w, l, ng) in enumerate(itertools.product(
            mos.KINDS, (0.3, 1.0, 2.5), (0.13, 0.5), (1, 2, 4))):
        if w / ng < r("Act_a") - 1e-9:
            continue   # finger narrower than Act.a: not a legal device (w=0.3, ng=4)
        out.append(Variant(kind, w, l, ng, "top" if i % 2 == 0 else "bottom"))
    for kind, w, l in itertools.product(resistor.KINDS, (0.5, 1.0), (0.5, 2.0, 5.0)):
        out.append(Variant(kind, w, l))
    return out


def skipped_mos() -> list[tuple]:
    return [(k, w, l, ng) for k, w, l, ng in itertools.product(
        mos.KINDS, (0.3, 1.0, 2.5), (0.13, 0.5), (1, 2, 4)) if w / ng < r("Act_a") - 1e-9]


def nets(k: int, v: Variant) -> dict[str, str]:
    """Port name -> net name for variant number k."""
    if v.is_mos:
        return {"D": f"D{k}", "G": f"G{k}", "S": f"S{k}",
                "B": "SUB" if v.kind == "nmos" else f"B{k}"}
    return {"A": f"RA{k}", "B": f"RB{k}", "SUB": "SUB"}


def draw_variant(layout: db.Layout, v: Variant) -> tuple[db.Cell, dict[str, list[db.DBox]]]:
    cell = layout.create_cell(v.cell_name())
    if v.is_mos:
        ports = mos.draw_mos(layout, cell, v.kind, v.w, v.l, v.ng, gate=v.gate)
    else:
        ports = resistor.draw_res(layout, cell, v.kind, v.w, v.l)
    return cell, ports


def build(vs: list[Variant] | None = None, top: str = TOP) -> tuple[db.Layout, list[Variant]]:
    vs = vs if vs is not None else variants()
    layout = db.Layout()
    layout.dbu = DBU
    top_cell = layout.create_cell(top)
    per_row = 8
    x = y = row_h = 0.0
    for k, v in enumerate(vs):
        cell, ports = draw_variant(layout, v)
        bb = cell.dbbox()
        t = db.DCplxTrans(1, 0, False, x - bb.left, y - bb.bottom)
        top_cell.insert(db.DCellInstArray(cell.cell_index(), t))
        for port, net in nets(k, v).items():
            label_port(layout, top_cell, net, t * ports[port][0])
        x += bb.width() + GAP
        row_h = max(row_h, bb.height())
        if (k + 1) % per_row == 0:
            x, y, row_h = 0.0, y + row_h + GAP, 0.0
    return layout, vs


def _u(x: float) -> str:
    return f"{x:g}u"


def cdl(vs: list[Variant], top: str = TOP, override: dict[int, dict] | None = None) -> str:
    """Hand-written netlist from the intended parameters; override[k] replaces fields of
    variant k (e.g. {3: {'w': 2.0}}) to build a wrong schematic on purpose."""
    override = override or {}
    lines, pins = [], []
    for k, v in enumerate(vs):
        p = dict(kind=v.kind, w=v.w, l=v.l, ng=v.ng) | override.get(k, {})
        n = nets(k, v)
        for net in n.values():
            if net not in pins:
                pins.append(net)
        if v.is_mos:
            # W is the total width; the kit's LVS joins the fingers into one device
            lines.append(f"M{k} {n['D']} {n['G']} {n['S']} {n['B']} {mos.MODEL[p['kind']]} "
                         f"W={_u(p['w'])} L={_u(p['l'])} ng={p['ng']} m=1")
        else:
            lines.append(f"R{k} {n['A']} {n['B']} {n['SUB']} {p['kind']} "
                         f"w={_u(p['w'])} l={_u(p['l'])}")
    return "\n".join([f".SUBCKT {top} " + " ".join(pins), *lines, ".ENDS", ""])


def write(out_dir: Path, vs: list[Variant] | None = None, top: str = TOP) -> tuple[Path, Path, list[Variant]]:
    out_dir.mkdir(parents=True, exist_ok=True)
    layout, vs = build(vs, top)
    gds, net = out_dir / f"{top}.gds", out_dir / f"{top}.cdl"
    layout.write(str(gds))
    net.write_text(cdl(vs, top))
    return gds, net, vs
