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


def without_line(pl: Placement, bias: str = "VBN", row: int = 0) -> Placement:
    """The bias grid with one row's Metal2 line of `bias` gone (from the parsed dump)."""
    lines = sorted(b for layer, b in pl.wires[bias] if layer == "Metal2")
    gone = lines[row]
    wires = {**pl.wires, bias: [(l, b) for l, b in pl.wires[bias] if (l, b) != ("Metal2", gone)]}
    return dataclasses.replace(pl, wires=wires)


def without_straps(pl: Placement, bias: str = "VBP") -> Placement:
    wires = {**pl.wires, bias: [(l, b) for l, b in pl.wires[bias] if l != "Metal4"]}
    return dataclasses.replace(pl, wires=wires)


def bias_rewired(pl: Placement, inst: str, bias: str = "VBN", net: str = "VBN_other") -> Placement:
    """inst's bias pin on a net that no top-level port drives."""
    p = dataclasses.replace(pl, insts=dict(pl.insts))
    i = p.insts[inst]
    p.insts[inst] = dataclasses.replace(i, pins={**i.pins, bias: net})
    return p


def moved_up_half_row(pl: Placement, inst: str) -> Placement:
    """inst's bias pins half a row up: off every line of their nets."""
    p = dataclasses.replace(pl, insts=dict(pl.insts))
    i = p.insts[inst]
    dy = (i.box[3] - i.box[1]) // 2
    boxes = {k: (b[0], b[1] + dy, b[2], b[3] + dy) for k, b in i.pin_boxes.items()}
    p.insts[inst] = dataclasses.replace(i, pin_boxes=boxes)
    return p


def bias_not_special(pl: Placement, bias: str = "VBN") -> Placement:
    """The bias net left to the router (as in the failed DRT-0206 runs)."""
    return dataclasses.replace(pl, special=pl.special - {pl.ports[bias]})


def with_blocked_cell(pl: Placement, master: str) -> Placement:
    """A kit cell of the DONT_USE list placed in the block."""
    p = dataclasses.replace(pl, insts=dict(pl.insts))
    any_inst = next(iter(p.insts.values()))
    p.insts["u_damage"] = dataclasses.replace(any_inst, name="u_damage", master=master, pins={})
    return p


def verilog_with_buffer(good: Path, net: str, out: Path, cell: str = "sg13g2_buf_1") -> Path:
    """The routed netlist with a kit buffer cut into `net`: the net's last pin in the text
    moves to the buffer's output, as the resizer would do."""
    text = good.read_text()
    hits = list(re.finditer(rf"(\.\w+\(\s*){re.escape(net)}(\s*\))", text))
    if not hits:
        raise ValueError(f"no pin on {net} in {good}")
    m = hits[-1]
    text = text[:m.start()] + f"{m.group(1)}{net}_buf{m.group(2)}" + text[m.end():]
    text = text.replace("endmodule", f"  wire {net}_buf;\n  {cell} u_damage_buf (.A({net}),"
                        f" .X({net}_buf));\nendmodule")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def gds_without_line(good: Path, top: str, y_um: float, out: Path) -> Path:
    """The merged GDS with the top cell's Metal2 shapes inside the bias line centred on
    y_um removed, and the Via2 stacks that drop the straps onto it: one row's line gone, its
    cells cut off from the grid. (A strap's Via2 left in place still lands on the bias track
    of one of our cells lying under the strap, and ties the row to the grid.)"""
    layout = db.Layout()
    layout.read(str(good))
    cell = layout.cell(top)
    half = template.BIAS_WIDTH / 2
    band = db.DBox(-1e6, y_um - half, 1e6, y_um + half).to_itype(layout.dbu)
    m2 = layout.layer(*kit.layer("Metal2"))
    gone = [s for s in cell.shapes(m2).each() if band.contains(s.bbox().p1)
            and band.contains(s.bbox().p2) and s.bbox().height() > 0]
    if not gone:
        raise ValueError(f"no Metal2 line at y {y_um} in {good}")
    for s in gone:
        cell.shapes(m2).erase(s)
    # the flow's via stacks (cells VIA_via2_3_*, ...) that drop the straps onto that line
    for inst in [i for i in cell.each_inst() if i.cell.name.startswith("VIA_via2_")
                 and band.contains(i.bbox().p1) and band.contains(i.bbox().p2)]:
        inst.delete()
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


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
    """The block's CDL with one instance call (and its `+` continuation lines) removed."""
    lines, kept, skipping = good.read_text().splitlines(), [], False
    for l in lines:
        if l.startswith(f"X{inst} "):
            skipping = True
            continue
        if skipping and l.startswith("+"):
            continue
        skipping = False
        kept.append(l)
    if len(kept) == len(lines):
        raise ValueError(f"no instance {inst} in {good}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(kept) + "\n")
    return out


def sdc_without_output_delay(good: Path, out: Path) -> Path:
    text = "".join(l for l in good.read_text().splitlines(True) if "set_output_delay" not in l)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def spef_without_first_net(good: Path, out: Path) -> Path:
    """The block's SPEF with its first *D_NET section dropped: that net is unannotated."""
    text = good.read_text()
    start = text.index("*D_NET")
    end = text.index("*END", start) + len("*END")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:start] + text[end:])
    return out
