"""The registry of every cell: everything that iterates over cells reads CELLS.

A lab adds its cell with one line: CellEntry(name, "module:function", lab). The builder
is imported by name when needed, so a lab whose module is not written yet is skipped
(build_all reports it) instead of breaking every other cell. A builder is called as
builder(layout, name) and returns the new top cell named `name`.
"""
from __future__ import annotations

import importlib
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db

from . import template
from .harness.common import BUILD
from .template_cells import FILLER_SLICES, filler_name

REPO = Path(__file__).resolve().parents[1]   # labs/ lives beside mcml/


@dataclass(frozen=True)
class CellEntry:
    name: str       # mcml_<function>_<load>_<drive>
    builder: str    # "module:function"
    lab: str        # "template" or the lab folder name

    def load_builder(self) -> Callable[[db.Layout, str], db.Cell] | None:
        """The builder function, or None while its module does not exist yet."""
        module, _, func = self.builder.partition(":")
        if str(REPO) not in sys.path:
            sys.path.insert(0, str(REPO))
        try:
            mod = importlib.import_module(module)
        except ModuleNotFoundError as err:
            # Only a missing lab module is tolerated; a broken import inside it is a bug.
            if err.name and (module == err.name or module.startswith(err.name + ".")):
                return None
            raise
        return getattr(mod, func)


CELLS: list[CellEntry] = [
    *(CellEntry(filler_name(n), "mcml.template_cells:build_filler", "template")
      for n in FILLER_SLICES),
    CellEntry("mcml_buf_pmos_1", "labs.lab1.cell:build", "lab1"),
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


def build_cell(e: CellEntry, out_dir: Path | None = None) -> Path | None:
    """Write build/gds/<name>.gds with top cell <name>; None if the builder is absent."""
    builder = e.load_builder()
    if builder is None:
        return None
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
        path = build_cell(e, out_dir)
        if path is None:
            print(f"skip {e.name}: builder {e.builder} not present yet", file=sys.stderr)
        else:
            paths.append(path)
    return paths
