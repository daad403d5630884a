"""A lab is a folder under labs/: PCell source, hand-written CDL, Verilog model,
datasheet.yaml and lab text. This module finds and loads them; nothing lab-specific."""
from __future__ import annotations

import hashlib
import importlib.util
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import yaml

LABS_DIR = Path(__file__).resolve().parents[1] / "labs"


class LabError(ValueError):
    """Unknown lab, or a lab folder that lacks what its datasheet names."""


@dataclass
class Lab:
    name: str
    folder: Path

    @cached_property
    def datasheet(self) -> dict:
        return yaml.safe_load((self.folder / "datasheet.yaml").read_text())

    @property
    def cell(self) -> str:
        return self.datasheet["cell"]

    def file(self, key: str) -> Path:
        path = self.folder / self.datasheet[key]
        if not path.is_file():
            raise LabError(f"{self.name}: {key} file {path} is missing")
        return path

    @property
    def cdl(self) -> Path:
        return self.file("cdl")

    @cached_property
    def pcell_module(self):
        path = self.file("pcell")
        spec = importlib.util.spec_from_file_location(f"mcml_lab_{self.name}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module

    def build_reference(self, layout):
        """The reference instance, rebuilt from the PCell source with the datasheet targets."""
        return self.pcell_module.build(layout, name=self.cell, **self.datasheet.get("targets", {}))

    def fingerprint(self) -> str:
        """Changes whenever a lab file or the shared generator code changes (cache key)."""
        h = hashlib.sha256()
        roots = [self.folder, Path(__file__).resolve().parent]
        for root in roots:
            for path in sorted(root.rglob("*")):
                if path.is_file() and path.suffix in (".py", ".yaml", ".cdl", ".v", ".json"):
                    h.update(path.read_bytes())
        return h.hexdigest()[:16]


def lab_names() -> list[str]:
    if not LABS_DIR.is_dir():
        return []
    return sorted(p.name for p in LABS_DIR.iterdir() if (p / "datasheet.yaml").is_file())


def load_lab(name: str) -> Lab:
    folder = LABS_DIR / name
    if not (folder / "datasheet.yaml").is_file():
        known = ", ".join(lab_names()) or "none"
        raise LabError(f"unknown lab {name!r} (known: {known})")
    return Lab(name, folder)
