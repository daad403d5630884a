"""Bad submissions for the grader's input checks, each written by code into a folder."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from mcml import kit

TOP = "mcml_case_top"


def _layout_with(cells: list[str], layer=(8, 0), shapes=True) -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    for name in cells:
        c = ly.create_cell(name)
        if shapes:
            c.shapes(ly.layer(*layer)).insert(db.Box(0, 0, 1000, 1000))
    return ly


def write_all(folder: Path) -> dict[str, Path]:
    folder.mkdir(parents=True, exist_ok=True)
    cases: dict[str, Path] = {}
    cases["missing"] = folder / "does_not_exist.gds"
    text = folder / "not_a_gds.gds"
    text.write_text("this is a text file, not a GDSII stream\n")
    cases["not_gds"] = text
    good = folder / "good.gds"
    _layout_with([TOP], kit.layer("Metal1")).write(str(good))
    cases["good"] = good
    trunc = folder / "truncated.gds"
    trunc.write_bytes(good.read_bytes()[:60])
    cases["truncated"] = trunc
    for key, ly in (("empty", _layout_with([TOP], shapes=False)),
                    ("no_cells", db.Layout()),
                    ("wrong_top", _layout_with(["some_other_cell"], kit.layer("Metal1"))),
                    ("several_tops", _layout_with([TOP, "stray_cell"], kit.layer("Metal1"))),
                    ("unknown_layer", _layout_with([TOP], (250, 7)))):
        path = folder / f"{key}.gds"
        ly.write(str(path))
        cases[key] = path
    return cases
