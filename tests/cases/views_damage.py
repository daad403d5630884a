"""Damaged copies of good views and layouts, each built by code from the good one."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from mcml import kit
from mcml.cells import new_layout


# --- views ------------------------------------------------------------------------------

def lef_pin_moved(lef_text: str, pin: str, dy: float = 0.1) -> str:
    """Every RECT of `pin` moved up by dy (um): the LEF pin no longer lies on its shape."""
    block = re.search(rf"PIN {pin}\b.*?END {pin}\b", lef_text, re.S).group(0)
    moved = re.sub(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)",
                   lambda m: "RECT {} {:.3f} {} {:.3f}".format(
                       m[1], float(m[2]) + dy, m[3], float(m[4]) + dy), block)
    assert moved != block
    return lef_text.replace(block, moved)


def lef_obs_removed(lef_text: str) -> str:
    """The OBS block dropped: the cell's inner metal is left open to the router."""
    cut = re.sub(r"\n\s*OBS\b.*?\n\s*END\b(?=\s*\n)", "", lef_text, count=1, flags=re.S)
    assert cut != lef_text, "LEF has no OBS block"
    return cut


def liberty_value_scaled(lib_text: str, cell: str, pin: str, related: str, table: str,
                         i: int, j: int, factor: float = 0.5) -> str:
    """values[i][j] of one table of one arc multiplied by factor (e.g. a delay halved)."""
    head, rest = lib_text.split(f"  cell ({cell}) {{", 1)
    pin_start = rest.index(f"    pin ({pin}) {{")
    timing = rest.index(f'related_pin : "{related}";', pin_start)
    start = rest.index(f"        {table} (", timing)
    end = rest.index("        }", start)
    body = rest[start:end]
    values = body.split("values (", 1)[1]
    rows = re.findall(r'"([^"]*)"', values)
    cols = rows[i].split(", ")
    decimals = len(cols[j].split(".")[1]) if "." in cols[j] else 0
    cols[j] = f"{float(cols[j]) * factor:.{decimals}f}"
    new_values = values.replace(f'"{rows[i]}"', f'"{", ".join(cols)}"', 1)
    new_body = body.replace(values, new_values)
    assert new_body != body
    return head + f"  cell ({cell}) {{" + rest[:start] + new_body + rest[end:]


# --- layouts ----------------------------------------------------------------------------

def kit_copy(path: Path, kit_cell: str = "sg13g2_inv_1", name: str = "mcml_copy_1",
             trans: db.Trans = db.Trans(db.Trans.M90)) -> Path:
    """A cell of 'ours' whose Activ, GatPoly and Metal1 are a kit cell's, mirrored."""
    src = db.Layout()
    src.read(str(kit.stdcell("gds", "sg13g2_stdcell.gds")))
    layout = new_layout()
    cell = layout.create_cell(name)
    for lname in ("Activ", "GatPoly", "Metal1"):
        ld = kit.layer(lname)
        region = db.Region(src.cell(kit_cell).begin_shapes_rec(src.layer(*ld)))
        cell.shapes(layout.layer(*ld)).insert(region.transformed(trans))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def _flat(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    top.flatten(True)
    return layout, top


def _region(layout, cell, name) -> db.Region:
    return db.Region(cell.shapes(layout.layer(*kit.layer(name))))


def _texts(layout, cell, metal):
    return [s for s in cell.shapes(layout.layer(*kit.layer(f"{metal}.text"))).each() if s.is_text()]


def gate_contacts_removed(gds: Path, cell: str, out: Path) -> tuple[Path, str]:
    """Remove every contact of the GatPoly polygon with the fewest contacts (a gate
    left floating; drive 2/4 gates have several). Returns the GDS and where it was."""
    layout, top = _flat(gds, cell)
    cont_layer = layout.layer(*kit.layer("Cont"))
    conts = db.Region(top.shapes(cont_layer))
    contacted = [(conts.interacting(db.Region(p)), p)
                 for p in _region(layout, top, "GatPoly").merged().each()]
    contacted = [(hit, p) for hit, p in contacted if hit.count() > 0]
    if not contacted:
        raise ValueError(f"{cell}: no contacted GatPoly")
    hit, poly = min(contacted, key=lambda hp: (hp[0].count(), hp[1].bbox().p1.x, hp[1].bbox().p1.y))
    boxes = {c.bbox() for c in hit.each()}
    for s in list(top.shapes(cont_layer).each()):
        if s.bbox() in boxes:
            top.shapes(cont_layer).erase(s)
    layout.write(str(out))
    return out, f"{hit.count()} contacts of the gate at {poly.bbox().center()}"


def labels_renamed(gds: Path, cell: str, names: dict[str, str], out: Path) -> Path:
    """Rename pin labels by `names` (text and the .pin shapes stay where they are)."""
    layout, top = _flat(gds, cell)
    for metal in ("Metal1", "Metal2"):
        for s in _texts(layout, top, metal):
            t = s.text
            if t.string in names:
                t.string = names[t.string]
                s.text = t
    layout.write(str(out))
    return out


def labels_swapped(gds: Path, cell: str, a: str, b: str, out: Path) -> Path:
    """Swap the pin names a and b."""
    return labels_renamed(gds, cell, {a: b, b: a}, out)


def inner_node_cut(gds: Path, cell: str, out: Path, pad: float = 0.05) -> tuple[Path, str]:
    """The inner node (a Metal1 or Metal2 polygon with no label on it, and for Metal1 no
    via up) with the most contacts/vias is cut apart: the polygon is replaced by pads
    around each of its contacts/vias (a node in pieces)."""
    layout, top = _flat(gds, cell)
    conts, vias = _region(layout, top, "Cont"), _region(layout, top, "Via1")
    best = None
    for metal, anchors in (("Metal1", conts), ("Metal2", vias)):
        shapes = db.Region(top.shapes(layout.layer(*kit.layer(metal)))).merged()
        labels = db.Region()
        for t in _texts(layout, top, metal):
            p = t.text.trans.disp
            labels.insert(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        for poly in sorted(shapes.each(), key=lambda p: p.bbox().p1):
            r = db.Region(poly)
            if not r.interacting(labels).is_empty():
                continue
            if metal == "Metal1" and not r.interacting(vias).is_empty():
                continue
            n = anchors.interacting(r).count()
            if n >= 2 and (best is None or n > best[3]):
                best = (metal, shapes, r, n, anchors)
    if best is None:
        raise ValueError(f"{cell}: no inner Metal1/Metal2 node with two or more contacts")
    metal, shapes, node, n, anchors = best
    pads = anchors.interacting(node).sized(int(round(pad / layout.dbu))) & node
    idx = layout.layer(*kit.layer(metal))
    top.shapes(idx).clear()
    top.shapes(idx).insert((shapes - node) + pads)
    layout.write(str(out))
    return out, f"{metal} node at {node.bbox()} ({n} contacts/vias)"
