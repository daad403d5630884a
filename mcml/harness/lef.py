"""LEF views with Magic (one Magic run for a batch of cells), a small LEF reader,
and a check that a LEF's pin shapes are the GDS pin shapes.

Magic reads prBoundary (GDS 189/*, our frame draws 189/4 as the kit's cells do) as the
cell boundary, so SIZE is the template outline. `-pinonly` keeps only the .pin shapes as
pin geometry and writes the rest as obstructions shape by shape. Not `-hide`: it merges
each layer into one band, and a cell with internal Metal2 above its pins' height (beside
loads, series-gated stacks) then hid every pin's Via1 landing from the router (DRT-0073).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit, template
from .common import BUILD, ToolError, run

# Pin direction/use written for the template's own pins; a cell adds its signal pins.
TEMPLATE_PINS = {"VDD": ("inout", "power"), "VSS": ("inout", "ground"),
                 "VBN": ("input", "signal"), "VBP": ("input", "signal")}
PIN_METALS = ("Metal1", "Metal2", "Metal3")


def magicrc() -> Path:
    return kit.kit_path("libs.tech", "magic", "ihp-sg13g2.magicrc")


def _cell_script(gds: Path, cell: str, out: Path, pins: dict[str, tuple[str, str]]) -> str:
    lines = [f"gds read {Path(gds).resolve()}", f"load {cell}", "select top cell"]
    for name, (direction, use) in pins.items():
        # findlabel selects the label; port then sets the LEF DIRECTION and USE
        lines += [f"findlabel {name}", f"port class {direction}", f"port use {use}"]
    lines += ["property LEFclass CORE", f"property LEFsite {template.SITE_NAME}",
              'property LEFsymmetry "X Y"', f"lef write {out.resolve()} -pinonly"]
    return "\n".join(lines)


def write_lefs(cells: dict[str, Path], out_dir: Path | None = None,
               signal_pins: dict[str, dict[str, tuple[str, str]]] | None = None) -> dict[str, Path]:
    """cells: name -> GDS. One Magic run writes <out_dir>/<name>.lef for each.
    signal_pins: name -> {pin: (direction, use)} for a cell's own pins."""
    kit.require_tool("magic")
    out_dir = Path(out_dir or BUILD / "lef")
    out_dir.mkdir(parents=True, exist_ok=True)
    outs, parts = {}, []
    for name, gds in cells.items():
        outs[name] = out_dir / f"{name}.lef"
        outs[name].unlink(missing_ok=True)
        pins = dict(TEMPLATE_PINS, **(signal_pins or {}).get(name, {}))
        parts.append(_cell_script(gds, name, outs[name], pins))
    script = out_dir / "write_lef.tcl"
    script.write_text("\n".join(parts + ["quit -noprompt", ""]))
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
        out_dir, out_dir / "write_lef.log")
    missing = [n for n, p in outs.items() if not p.exists()]
    if missing:
        tail = (out_dir / "write_lef.log").read_text(errors="replace")[-2000:]
        raise ToolError(f"Magic wrote no LEF for {missing}:\n{tail}")
    return outs


@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list[tuple[str, tuple[float, float, float, float]]] = field(default_factory=list)


@dataclass
class LefMacro:
    name: str
    cls: str = ""
    size: tuple[float, float] = (0.0, 0.0)
    site: str = ""
    symmetry: str = ""
    pins: dict[str, LefPin] = field(default_factory=dict)
    obs: list[tuple[str, tuple[float, float, float, float]]] = field(default_factory=list)


def read_lef(path: Path) -> dict[str, LefMacro]:
    """Macros of a LEF file: class, size, site, symmetry, pin and obstruction
    rectangles (enough for our checks; not a general LEF parser)."""
    macros: dict[str, LefMacro] = {}
    macro = pin = None
    layer = ""
    in_obs = False
    for raw in Path(path).read_text().splitlines():
        words = raw.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key == "MACRO":
            macro = macros.setdefault(words[1], LefMacro(words[1]))
        elif macro is None:
            continue
        elif key == "END" and len(words) > 1 and words[1] == macro.name:
            macro = None
        elif key == "CLASS" and pin is None:
            macro.cls = " ".join(words[1:])
        elif key == "SIZE":
            macro.size = (float(words[1]), float(words[3]))
        elif key == "SITE":
            macro.site = words[1]
        elif key == "SYMMETRY":
            macro.symmetry = " ".join(words[1:])
        elif key == "PIN":
            pin = macro.pins.setdefault(words[1], LefPin(words[1]))
        elif key == "END" and pin is not None and len(words) > 1 and words[1] == pin.name:
            pin = None
        elif key == "OBS":
            in_obs = True
        elif key == "END" and in_obs and len(words) == 1:
            in_obs = False
        elif pin is not None and key == "DIRECTION":
            pin.direction = words[1]
        elif pin is not None and key == "USE":
            pin.use = words[1]
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT" and pin is not None and not in_obs:
            x0, y0, x1, y1 = map(float, words[1:5])
            pin.rects.append((layer, (x0, y0, x1, y1)))
        elif key == "RECT" and in_obs:
            macro.obs.append((layer, tuple(map(float, words[1:5]))))
    return macros


def _region(rects) -> db.Region:
    region = db.Region()
    for x0, y0, x1, y1 in rects:
        region.insert(template.box(x0, y0, x1, y1))
    return region.merged()


def gds_pins(layout: db.Layout, cell: db.Cell) -> dict[str, dict[str, db.Region]]:
    """pin -> metal -> the .pin shapes that carry the pin's .text label (the kit's way,
    and what Magic turns into a port)."""
    pins: dict[str, dict[str, db.Region]] = {}
    for metal in PIN_METALS:
        pin_shapes = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(f"{metal}.pin"))))
        texts = db.Texts(cell.begin_shapes_rec(layout.layer(*kit.layer(f"{metal}.text"))))
        for text in texts.each():
            hit = pin_shapes.merged().interacting(db.Texts([text]).polygons(1))
            if not hit.is_empty():
                pins.setdefault(text.string, {}).setdefault(metal, db.Region())
                pins[text.string][metal] += hit
    return {n: {m: r.merged() for m, r in ms.items()} for n, ms in pins.items()}


def compare_lef_gds(lef: Path, gds: Path, cell: str) -> list[str]:
    """Named differences between the LEF pins of `cell` and its GDS pin shapes, and
    metal the LEF leaves open; empty when every pin is on the same layers with the
    same outline and every other metal shape lies under an obstruction (a router
    would otherwise wire over it)."""
    macros = read_lef(lef)
    if cell not in macros:
        return [f"LEF has no macro {cell}"]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        return [f"GDS has no cell {cell}"]
    problems = []
    want = gds_pins(layout, top)
    got = macros[cell].pins
    for name in sorted(set(want) | set(got)):
        if name not in got:
            problems.append(f"pin {name} missing in LEF")
            continue
        if name not in want:
            problems.append(f"pin {name} in LEF but not in GDS")
            continue
        by_layer: dict[str, list] = {}
        for layer, rect in got[name].rects:
            by_layer.setdefault(layer, []).append(rect)
        for metal in sorted(set(want[name]) | set(by_layer)):
            diff = want[name].get(metal, db.Region()) ^ _region(by_layer.get(metal, []))
            if not diff.is_empty():
                b = diff.bbox()
                problems.append(f"pin {name} on {metal} differs from GDS near "
                                f"({b.left * template.DBU:.3f}, {b.bottom * template.DBU:.3f})")
    covered: dict[str, list] = {}
    for layer, rect in macros[cell].obs + [r for p in got.values() for r in p.rects]:
        covered.setdefault(layer, []).append(rect)
    for metal in PIN_METALS:
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(metal)))).merged()
        open_metal = drawn - _region(covered.get(metal, []))
        if not open_metal.is_empty():
            b = open_metal.bbox()
            problems.append(f"{metal} not covered by a pin or OBS near "
                            f"({b.left * template.DBU:.3f}, {b.bottom * template.DBU:.3f})")
    return problems
