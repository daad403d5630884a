"""The registry of every cell: everything that iterates over cells reads CELLS.

A logic cell is a folder cells/<name>/ holding its composition over the stage generator
(cell.py: sizes(targets) and draw(layout, cell, sizes)), its hand-written CDL, its Verilog
model and its datasheet (datasheet.yaml: kind, pins, targets, tolerance, conditions).
Adding a folder adds the cell everywhere: cells, views, block, grader and tests. A folder
whose datasheet says `status: draft` (with the reason) is drawn, built and checked by the
tests (template, DRC, LVS, truth table) and graded on request, but not shipped: no views,
not in the block, not in CELLS, until it passes every grading level.
Template fillers have no folder: they are the frame alone (mcml/template_cells.py).
"""
from __future__ import annotations

import copy
import hashlib
import importlib.util
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path
from typing import Callable

import klayout.db as db
import yaml

from . import template
from .harness.common import BUILD
from .template_cells import FILLER_SLICES, build_filler, filler_name

REPO = Path(__file__).resolve().parents[1]
CELLS_DIR = REPO / "cells"
KINDS = ("combinational", "sequential", "oscillator", "bias", "converter", "tap", "line")


class CellError(ValueError):
    """A cell folder that lacks what its datasheet names, or says something invalid."""


@dataclass
class Cell:
    """One cell folder."""
    name: str
    folder: Path

    @cached_property
    def datasheet(self) -> dict:
        """The datasheet as the benches read it: the file, with the bench's mirror and
        replica devices copied from the cell's drawn sizes (never typed twice)."""
        ds = copy.deepcopy(self.raw_datasheet)
        ds.setdefault("bench", {}).update(self.sizes().bench_devices())
        return ds

    @cached_property
    def raw_datasheet(self) -> dict:
        ds = yaml.safe_load((self.folder / "datasheet.yaml").read_text())
        if ds.get("cell") != self.name:
            raise CellError(f"{self.folder}/datasheet.yaml names cell {ds.get('cell')!r}")
        if ds.get("kind") not in KINDS:
            raise CellError(f"{self.name}: kind must be one of {KINDS}, not {ds.get('kind')!r}")
        for key, value in _leaves(ds):
            if isinstance(value, str) and _is_number(value):
                raise CellError(f"{self.name}: datasheet {key} is the text {value!r}, not a number "
                                f"(YAML needs a dot and a signed exponent: write e.g. 1.24e+9)")
        return ds

    @property
    def kind(self) -> str:
        return self.raw_datasheet["kind"]

    @property
    def draft(self) -> bool:
        return self.raw_datasheet.get("status", "shipped") == "draft"

    def file(self, key: str) -> Path:
        path = self.folder / self.raw_datasheet[key]
        if not path.is_file():
            raise CellError(f"{self.name}: {key} file {path} is missing")
        return path

    @property
    def cdl(self) -> Path:
        return self.file("cdl")

    @property
    def verilog(self) -> Path:
        return self.file("verilog")

    @cached_property
    def module(self):
        path = self.file("compose")
        spec = importlib.util.spec_from_file_location(f"mcml_cell_{self.name}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module

    def graded_conditions(self) -> list[str]:
        c = self.raw_datasheet["conditions"]
        return [f"{k}_{t}" for k in c["corners"] for t in c["temperatures"]]

    def sizes(self):
        """The drawn sizes (mcml.stage.StageSizes) from the datasheet's targets."""
        return self.module.sizes(self.raw_datasheet["targets"], self.graded_conditions())

    def build(self, layout: db.Layout, name: str | None = None) -> db.Cell:
        cell = layout.create_cell(name or self.name)
        self.module.draw(layout, cell, self.sizes())
        return cell

    def fingerprint(self) -> str:
        """Changes whenever a file of the cell or the package's code changes (cache key)."""
        h = hashlib.sha256()
        for root in (self.folder, Path(__file__).resolve().parent):
            for path in sorted(root.rglob("*")):
                if path.is_file() and path.suffix in (".py", ".yaml", ".cdl", ".v", ".json"):
                    h.update(path.read_bytes())
        return h.hexdigest()[:16]


def _leaves(value, key: str = ""):
    """(dotted key, value) of every scalar in a datasheet."""
    items = value.items() if isinstance(value, dict) else \
        enumerate(value) if isinstance(value, list) else None
    if items is None:
        yield key, value
        return
    for k, v in items:
        yield from _leaves(v, f"{key}.{k}" if key else str(k))


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def cell_names() -> list[str]:
    if not CELLS_DIR.is_dir():
        return []
    return sorted(p.name for p in CELLS_DIR.iterdir() if (p / "datasheet.yaml").is_file())


def load_cell(name: str) -> Cell:
    folder = CELLS_DIR / name
    if not (folder / "datasheet.yaml").is_file():
        raise CellError(f"unknown cell {name!r} (cells: {', '.join(cell_names()) or 'none'})")
    return Cell(name, folder)


@dataclass(frozen=True)
class CellEntry:
    name: str                      # mcml_<function>_<load>_<drive>
    builder: str = ""              # "module:function" for a folderless cell (fillers)
    kind: str = "filler"           # filler, or the datasheet's kind

    @property
    def is_filler(self) -> bool:
        return self.kind == "filler"

    @property
    def cell(self) -> Cell:
        return load_cell(self.name)

    def load_builder(self) -> Callable[[db.Layout, str], db.Cell]:
        if not self.builder:
            return lambda layout, name: self.cell.build(layout, name)
        module, _, func = self.builder.partition(":")
        return getattr(importlib.import_module(module), func)


CELLS: list[CellEntry] = [
    *(CellEntry(filler_name(n), "mcml.template_cells:build_filler") for n in FILLER_SLICES),
    *(CellEntry(name, kind=load_cell(name).kind) for name in cell_names()
      if not load_cell(name).draft),
]
LOGIC_CELLS = [e for e in CELLS if not e.is_filler]
DRAFT_CELLS = [CellEntry(name, kind=load_cell(name).kind) for name in cell_names()
               if load_cell(name).draft]


def entry(name: str) -> CellEntry:
    for e in CELLS + DRAFT_CELLS:
        if e.name == name:
            return e
    raise KeyError(f"no cell {name!r} in the registry")


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = template.DBU
    return layout


def write_gds(layout: db.Layout, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def write_cell(name: str, out: Path, top: str | None = None) -> Path:
    """The cell as its folder draws it, written to `out` with top cell `top` (default `name`)."""
    layout = new_layout()
    load_cell(name).build(layout, top)
    return write_gds(layout, out)


def build_cell(e: CellEntry, out_dir: Path | None = None) -> Path:
    """Write <out_dir>/<name>.gds (default build/gds) with top cell <name>."""
    builder = e.load_builder()
    layout = new_layout()
    cell = builder(layout, e.name)
    if cell.name != e.name:
        raise ValueError(f"builder of {e.name} made a top cell named {cell.name}")
    return write_gds(layout, Path(out_dir or BUILD / "gds") / f"{e.name}.gds")


def build_all(out_dir: Path | None = None, kind: str | None = None) -> list[Path]:
    return [build_cell(e, out_dir) for e in CELLS if kind is None or e.kind == kind]
