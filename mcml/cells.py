"""The registry of every cell: everything that iterates over cells reads CELLS.

Template cells are listed here; every lab under labs/ adds its reference cell by its
datasheet alone. A builder is called as builder(layout, name) and returns the new top
cell named `name`.
"""
from __future__ import annotations

import importlib
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db

from . import labs, template
from .harness.common import BUILD
from .template_cells import FILLER_SLICES, filler_name

@dataclass(frozen=True)
class CellEntry:
    name: str       # mcml_<function>_<load>_<drive>
    builder: str    # "module:function", or "" for a lab's reference cell
    lab: str        # "template" or the lab folder name

    def load_builder(self) -> Callable[[db.Layout, str], db.Cell]:
        if not self.builder:
            # A lab's reference: rebuilt from the lab's PCell source with its datasheet targets.
            lab = labs.load_lab(self.lab)
            return lambda layout, name: lab.build_reference(layout)
        module, _, func = self.builder.partition(":")
        return getattr(importlib.import_module(module), func)


CELLS: list[CellEntry] = [
    *(CellEntry(filler_name(n), "mcml.template_cells:build_filler", "template")
      for n in FILLER_SLICES),
    *(CellEntry(labs.load_lab(name).cell, "", name) for name in labs.lab_names()),
]


def entry(name: str) -> CellEntry:
    for e in CELLS:
        if e.name == name:
            return e
    raise KeyError(f"no cell {name!r} in the registry")


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = template.DBU
    return layout


def build_cell(e: CellEntry, out_dir: Path | None = None) -> Path:
    """Write build/gds/<name>.gds with top cell <name>."""
    builder = e.load_builder()
    layout = new_layout()
    cell = builder(layout, e.name)
    if cell.name != e.name:
        raise ValueError(f"builder of {e.name} made a top cell named {cell.name}")
    out = Path(out_dir or BUILD / "gds") / f"{e.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def build_all(out_dir: Path | None = None, lab: str | None = None) -> list[Path]:
    paths = []
    for e in CELLS:
        if lab and e.lab != lab:
            continue
        paths.append(build_cell(e, out_dir))
    return paths
