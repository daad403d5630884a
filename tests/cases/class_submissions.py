"""A class of submissions for the class run, written by code into a folder: good layouts,
the student skeleton, damaged references and broken files, several under the same file
name in different folders (a/student.gds, b/student.gds), as a real class folder has.

Each builder returns {relative path: what the grade must say}: "PASS", or a level and
words its reason must hold ("lvs", "..."), or ("refused", words)."""
from __future__ import annotations

import shutil
from pathlib import Path

import klayout.db as db

from mcml import kit, limits
from mcml.cells import new_layout

from . import lab1_damaged, lab1_rejects, lab1_skeleton, lab2_damaged, lab2_skeleton

CELLS = {"lab1": "mcml_buf_pmos_1", "lab2": "mcml_buf_rppd_1"}


def good(lab: str, out: Path) -> Path:
    return (lab1_damaged.good if lab == "lab1" else lab2_damaged.good)(out)


def skeleton(lab: str, out: Path) -> Path:
    return lab1_skeleton.skeleton(out) if lab == "lab1" else lab2_skeleton.write(out)


def too_many_shapes(out: Path, top: str) -> Path:
    """A small file whose top cell places one Metal1 box a little more than the shape
    limit times, as one array: refused without being flattened."""
    layout = new_layout()
    cell, blob = layout.create_cell(top), layout.create_cell("blob")
    blob.shapes(layout.layer(*kit.layer("Metal1"))).insert(db.Box(0, 0, 200, 200))
    n = int(limits.MAX_SHAPES ** 0.5) + 2
    cell.insert(db.CellInstArray(blob.cell_index(), db.Trans(), db.Vector(400, 0),
                                 db.Vector(0, 400), n, n))
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def too_large(out: Path, top: str) -> Path:
    """A real GDS just over the size limit: Metal1 boxes, each its own record."""
    layout = new_layout()
    shapes = layout.create_cell(top).shapes(layout.layer(*kit.layer("Metal1")))
    out.parent.mkdir(parents=True, exist_ok=True)
    n = 1000
    while True:
        for i in range(len(shapes), n):
            shapes.insert(db.Box(i * 400, 0, i * 400 + 200, 200))
        layout.write(str(out))
        if out.stat().st_size > limits.MAX_GDS_BYTES:
            return out
        n *= 2


def broken(folder: Path, lab: str, src: Path) -> dict[str, tuple]:
    """Files that are not a gradable layout; each must be refused with its reason."""
    other = "lab2" if lab == "lab1" else "lab1"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "truncated.gds").write_bytes(src.read_bytes()[:200])
    (folder / "empty.gds").write_bytes(b"")
    (folder / "notes.gds").write_text("my layout is in the attached zip\n")
    good(other, folder / "wrong_top.gds")
    too_large(folder / "too_large.gds", CELLS[lab])
    too_many_shapes(folder / "too_many.gds", CELLS[lab])
    return {"truncated.gds": ("refused", "malformed GDS"),
            "empty.gds": ("refused", "not a GDSII file"),
            "notes.gds": ("refused", "not a GDSII file"),
            "wrong_top.gds": ("refused", f"top cell is {CELLS[other]}"),
            "too_large.gds": ("refused", "bytes, over the limit"),
            "too_many.gds": ("refused", "shapes, over the limit")}


def small_class(folder: Path, lab: str = "lab1") -> dict[str, tuple | str]:
    """The same file name twice (one good, one the skeleton) and the broken files."""
    if folder.exists():
        shutil.rmtree(folder)
    a = good(lab, folder / "a" / "student.gds")
    skeleton(lab, folder / "b" / "student.gds")
    expect = {"a/student.gds": "PASS", "b/student.gds": ("lvs", "devices")}
    for name, want in broken(folder / "broken", lab, a).items():
        expect[f"broken/{name}"] = want
    return expect


def benchmark_class(folder: Path, lab: str) -> dict[str, tuple | str]:
    """Fifteen submissions of one lab: good layouts, skeletons, damaged references and
    broken files (two labs of these make the class of 30 in reports/grading.md)."""
    expect = small_class(folder, lab)
    good(lab, folder / "c" / "student.gds")
    skeleton(lab, folder / "d" / "student.gds")
    expect |= {"c/student.gds": "PASS", "d/student.gds": ("lvs", "devices")}
    ref = folder / "a" / "student.gds"
    for sub in "efgh":
        (folder / sub).mkdir()
    if lab == "lab1":
        lab1_rejects.without_tail_source_contact(ref, folder / "e" / "student.gds")
        lab1_rejects.vbp_track_on_rail(ref, folder / "f" / "student.gds")
        lab1_damaged.without_vbp_via(ref, folder / "g" / "student.gds")
        expect |= {"e/student.gds": ("lvs", ""), "f/student.gds": ("template", "VBP"),
                   "g/student.gds": ("lvs", "")}
    else:
        lab2_damaged.without_vdd_strap(ref, folder / "e" / "student.gds")
        good(lab, folder / "f" / "student.gds")
        skeleton(lab, folder / "g" / "student.gds")
        expect |= {"e/student.gds": ("lvs", ""), "f/student.gds": "PASS",
                   "g/student.gds": ("lvs", "devices")}
    lab1_damaged.pins_bridged(ref, folder / "h" / "student.gds")
    good(lab, folder / "i" / "student.gds")
    expect |= {"h/student.gds": ("drc", ""), "i/student.gds": "PASS"}
    return expect
