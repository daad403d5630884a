"""Lab 1 reference cell: damaged copies are caught (its template, DRC and LVS as built are
checked with every registry cell in test_cells.py)."""
from pathlib import Path

import pytest

from mcml.harness.common import BUILD
from mcml.harness.drc import run_drc
from mcml.harness.lvs import run_lvs
from tests.cases import lab1_damaged as dmg

CELL = "mcml_buf_pmos_1"
OUT = BUILD / "tests" / "lab1"
CDL = dmg.LAB / f"{CELL}.cdl"


@pytest.fixture(scope="module")
def gds() -> Path:
    return dmg.good(OUT / f"{CELL}.gds")


def test_lvs_catches_a_missing_via(gds):
    bad = dmg.without_vbp_via(gds, OUT / "no_vbp_via.gds")
    assert not run_lvs(bad, CDL, CELL, OUT / "lvs_no_via").match


def test_lvs_catches_a_wrong_size(gds):
    cdl = dmg.cdl_with_wrong_load(OUT / "wrong_load.cdl")
    assert not run_lvs(gds, cdl, CELL, OUT / "lvs_wrong_size").match


def test_drc_catches_a_sliver(gds):
    bad = dmg.pins_bridged(gds, OUT / "sliver.gds")
    res = run_drc(bad, CELL, OUT / "drc_sliver")
    assert any(k.startswith("M1.") for k in res.counts), res.summary()
