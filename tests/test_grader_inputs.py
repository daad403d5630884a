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
