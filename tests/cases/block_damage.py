"""Damaged copies of the routed block's outputs, built by code from the good ones."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import klayout.db as db

from mcml import kit, template
from mcml.block.checks import Placement


def route_log_with_violations(good_log: Path, good_rpt: Path, out: Path, n: int = 3):
    """The router log ending on n violations, and a report with one violation entry."""
    out.mkdir(parents=True, exist_ok=True)
    log, rpt = out / "5_2_route.log", out / "5_route_drc.rpt"
    log.write_text(good_log.read_text() + f"[INFO DRT-0199]   Number of violations = {n}.\n")
    rpt.write_text((good_rpt.read_text() if good_rpt.exists() else "")
                   + "violation type: Short\n    srcs: net:VBN net:VBP\n"
                   "    bbox = ( 1, 1 ) - ( 2, 2 ) on Layer Metal2\n")
    return log, rpt


def shifted(pl: Placement, inst: str, dx: int) -> Placement:
    """inst moved right by dx database units (breaks the abutment)."""
    p = dataclasses.replace(pl, insts=dict(pl.insts))
    i = p.insts[inst]
    x0, y0, x1, y1 = i.box
    p.insts[inst] = dataclasses.replace(i, box=(x0 + dx, y0, x1 + dx, y1))
    return p


def moved_up(pl: Placement, inst: str) -> Placement:
    """inst moved one row up (same x)."""
    p = dataclasses.replace(pl, insts=dict(pl.insts))
    i = p.insts[inst]
    h = i.box[3] - i.box[1]
    p.insts[inst] = dataclasses.replace(i, box=(i.box[0], i.box[1] + h, i.box[2], i.box[3] + h))
    return p


def flipped(pl: Placement, inst: str) -> Placement:
    p = dataclasses.replace(pl, insts=dict(pl.insts))
    i = p.insts[inst]
    p.insts[inst] = dataclasses.replace(i, orient="R0" if i.orient != "R0" else "MX")
    return p


def bias_rewired(pl: Placement, inst: str, bias: str = "VBN", net: str = "VBN_other") -> Placement:
    """inst's bias pin on a net that no top-level port drives."""
    p = dataclasses.replace(pl, insts=dict(pl.insts))
    i = p.insts[inst]
    p.insts[inst] = dataclasses.replace(i, pins={**i.pins, bias: net})
    return p


def without_master(pl: Placement, master: str) -> Placement:
    return dataclasses.replace(pl, insts={k: v for k, v in pl.insts.items() if v.master != master})


def gds_with_sliver(good: Path, top: str, out: Path) -> Path:
    """The merged GDS plus a Metal1 square narrower than M1.a, in the empty die corner."""
    layout = db.Layout()
    layout.read(str(good))
    w = kit.rule("M1_a") / 2
    layout.cell(top).shapes(layout.layer(*kit.layer("Metal1"))).insert(
        db.DBox(1.0, 1.0, 1.0 + w, 1.0 + w))
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def cdl_without_instance(good: Path, inst: str, out: Path) -> Path:
    """The block's CDL with one instance line removed from the top circuit."""
    lines = [l for l in good.read_text().splitlines() if not l.startswith(f"X{inst} ")]
    if len(lines) == len(good.read_text().splitlines()):
        raise ValueError(f"no instance {inst} in {good}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def sdc_without_output_delay(good: Path, out: Path) -> Path:
    text = "".join(l for l in good.read_text().splitlines(True) if "set_output_delay" not in l)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def bias_not_special(pl: Placement, bias: str = "VBN") -> Placement:
    """The bias net left to the router (as in the failed DRT-0206 runs)."""
    return dataclasses.replace(pl, special=pl.special - {pl.ports[bias]})


def bias_pin_lowered(pl: Placement, bias: str = "VBP", dy: int = 100) -> Placement:
    """The bias port's Metal2 pin off its line by dy database units."""
    boxes = {**pl.port_boxes,
             bias: [(l, (b[0], b[1] - dy, b[2], b[3] - dy)) for l, b in pl.port_boxes[bias]]}
    return dataclasses.replace(pl, port_boxes=boxes)


def spef_without_first_net(good: Path, out: Path) -> Path:
    """The block's SPEF with its first *D_NET section dropped: that net is unannotated."""
    text = good.read_text()
    start = text.index("*D_NET")
    end = text.index("*END", start) + len("*END")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:start] + text[end:])
    return out
