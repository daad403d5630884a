"""Lab 1 reference cell: rebuilt from its PCell source, DRC clean, LVS-match with the
hand-written CDL, inside the slice template; damaged copies are caught."""
from pathlib import Path

import pytest

from mcml.harness.common import BUILD
from mcml.harness.drc import run_drc
from mcml.harness.lvs import run_lvs
from mcml.template_check import check_template
from tests.cases import lab1_damaged as dmg

CELL = "mcml_buf_pmos_1"
OUT = BUILD / "tests" / "lab1"
CDL = dmg.LAB / f"{CELL}.cdl"


@pytest.fixture(scope="module")
def gds() -> Path:
    return dmg.good(OUT / f"{CELL}.gds")


def test_width_is_whole_sites_and_template_kept(gds):
    assert check_template(gds, CELL) == []


def test_drc_clean(gds):
    res = run_drc(gds, CELL, OUT / "drc_good")
    assert res.clean, res.summary()


def test_lvs_matches_the_hand_written_cdl(gds):
    res = run_lvs(gds, CDL, CELL, OUT / "lvs_good")
    assert res.match, res.summary()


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
