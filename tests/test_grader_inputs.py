"""The grader turns every kind of bad input into one clear error, never a traceback."""
import subprocess
import sys

import pytest

from cases import bad_inputs
from conftest import BUILD_TESTS
from mcml.grader.inputs import InputError, read_submission

EXPECT = {
    "missing": "no such file",
    "not_gds": "not a GDSII file",
    "truncated": "malformed GDS",
    "empty": "is empty",
    "no_cells": "has no cells",
    "wrong_top": "top cell is some_other_cell",
    "several_tops": "several top cells",
    "unknown_layer": "250/7",
}


@pytest.fixture(scope="module")
def cases():
    return bad_inputs.write_all(BUILD_TESTS / "bad_inputs")


def test_good_input_is_read(cases):
    layout = read_submission(cases["good"], bad_inputs.TOP)
    assert layout.cell(bad_inputs.TOP) is not None


@pytest.mark.parametrize("case", sorted(EXPECT))
def test_bad_input_is_named(cases, case):
    with pytest.raises(InputError, match=EXPECT[case]):
        read_submission(cases[case], bad_inputs.TOP)


def test_cli_bad_input_is_one_line(cases):
    out = subprocess.run([sys.executable, "-m", "mcml.grader.cli", "lab1", str(cases["not_gds"])],
                         capture_output=True, text=True)
    assert out.returncode == 2
    assert "Traceback" not in out.stderr
    assert out.stderr.strip().count("\n") == 0 and "not a GDSII file" in out.stderr


def test_cli_unknown_lab(cases):
    out = subprocess.run([sys.executable, "-m", "mcml.grader.cli", "lab99", str(cases["good"])],
                         capture_output=True, text=True)
    assert out.returncode == 2
    assert "unknown lab or cell 'lab99'" in out.stderr and "Traceback" not in out.stderr


def test_oversized_and_overfull_layouts_are_refused_before_any_tool(tmp_path):
    """Over the size limit, or over the shape limit through an array (not flattened)."""
    from cases import class_submissions
    from mcml import limits
    big = class_submissions.too_large(tmp_path / "big.gds", bad_inputs.TOP)
    assert big.stat().st_size > limits.MAX_GDS_BYTES
    with pytest.raises(InputError, match="bytes, over the limit"):
        read_submission(big, bad_inputs.TOP)
    many = class_submissions.too_many_shapes(tmp_path / "many.gds", bad_inputs.TOP)
    assert many.stat().st_size < 1000
    with pytest.raises(InputError, match="shapes, over the limit"):
        read_submission(many, bad_inputs.TOP)


def test_flat_shape_count_follows_arrays_and_nesting():
    import klayout.db as db
    from mcml.grader.inputs import flat_shape_count
    ly = db.Layout()
    leaf, mid, top = (ly.create_cell(n) for n in ("leaf", "mid", "top"))
    leaf.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 10, 10))
    leaf.shapes(ly.layer(10, 0)).insert(db.Box(0, 0, 10, 10))
    mid.insert(db.CellInstArray(leaf.cell_index(), db.Trans(), db.Vector(20, 0), db.Vector(0, 20), 3, 4))
    top.insert(db.CellInstArray(mid.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(mid.cell_index(), db.Trans(db.Vector(500, 0))))
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(db.Vector(900, 0))))
    top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 5, 5))
    flat = sum(1 for li in ly.layer_indexes() for _ in top.begin_shapes_rec(li))
    assert flat_shape_count(ly, top) == flat == 2 * 12 * 2 + 2 + 1
