"""A lab is teaching material under labs/<lab>/: lab.md (the text), lab.yaml (which cells
it grades, what its skeleton leaves out). The cells themselves live in cells/<name>/
(mcml/cells.py). The grader grades a lab's first cell, or any registry cell by name."""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import yaml

from .cells import Cell, CellError, cell_names, load_cell

LABS_DIR = Path(__file__).resolve().parents[1] / "labs"


class LabError(ValueError):
    """Unknown lab or cell, or a lab folder that lacks what its lab.yaml names."""


@dataclass
class Lab:
    """What the grader grades: a lab's reference cell (or a registry cell by its name)."""
    name: str
    folder: Path | None
    cells: list[str] = field(default_factory=list)

    @cached_property
    def graded(self) -> Cell:
        try:
            return load_cell(self.cells[0])
        except (IndexError, CellError) as err:
            raise LabError(f"{self.name}: {err or 'names no cell'}") from err

    @property
    def datasheet(self) -> dict:
        return self.graded.datasheet

    @property
    def cell(self) -> str:
        return self.graded.name

    @property
    def kind(self) -> str:
        return self.graded.kind

    def file(self, key: str) -> Path:
        try:
            return self.graded.file(key)
        except CellError as err:
            raise LabError(str(err)) from err

    @property
    def cdl(self) -> Path:
        return self.file("cdl")

    def build_reference(self, layout):
        return self.graded.build(layout)

    def fingerprint(self) -> str:
        return self.graded.fingerprint()


def lab_names() -> list[str]:
    if not LABS_DIR.is_dir():
        return []
    return sorted(p.name for p in LABS_DIR.iterdir() if (p / "lab.yaml").is_file())


def draft_references(lab: Lab) -> list[str]:
    """The lab's reference cells whose datasheet still says `status: draft`."""
    return [c for c in lab.cells if load_cell(c).draft]


def load_lab(name: str) -> Lab:
    """A lab by its folder name, or any registry cell by its own name."""
    folder = LABS_DIR / name
    if (folder / "lab.yaml").is_file():
        spec = yaml.safe_load((folder / "lab.yaml").read_text())
        return Lab(name, folder, list(spec.get("cells") or []))
    if name in cell_names():
        return Lab(name, None, [name])
    raise LabError(f"unknown lab or cell {name!r} (labs: {', '.join(lab_names()) or 'none'}; "
                   f"cells: {', '.join(cell_names()) or 'none'})")
