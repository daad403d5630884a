"""make corners (issue 15): every lab's committed corners table covers every cornerMOSlv x
cornerRES section x temperature at the supply of its MOS corner, with every measure; the
check finds each damaged copy (tests/cases/corners_damage.py)."""
from __future__ import annotations

import re

import pytest

from mcml import bench, kit, labs
from mcml.harness.corners import MOS_SUPPLY, RES_SECTIONS, TEMPERATURES, corner_matrix
from mcml.reports import corners as report

from cases import corners_damage as damage

LABS = labs.lab_names()


def test_matrix_is_every_section_at_its_supply():
    models = kit.kit_path("libs.tech", "ngspice", "models")
    mos = (models / "cornerMOSlv.lib").read_text().lower()
    res = (models / "cornerRES.lib").read_text().lower()
    matrix = corner_matrix()
    assert len(matrix) == len(MOS_SUPPLY) * len(RES_SECTIONS) == 15
    assert len({(c.mos_lib_section, c.res_lib_section) for c in matrix}) == 15
    for c in matrix:
        assert re.search(rf"^\.lib\s+{c.mos_lib_section}\b", mos, re.M), c
        assert re.search(rf"^\.lib\s+{c.res_lib_section}\b", res, re.M), c
        assert c.vdd == MOS_SUPPLY[c.mos_lib_section]


@pytest.mark.parametrize("lab", LABS)
def test_deck_loads_the_row_corner(lab, tmp_path):
    """The bench deck of each combination names its two sections and its supply."""
    from mcml.grader import converter
    ref = labs.load_lab(lab)
    ds = ref.datasheet
    net = tmp_path / "dut.spice"
    pins = ds["pins"]
    ports = " ".join([*pins["inputs"], *pins["outputs"], *pins["bias"], *pins["supply"]])
    net.write_text(f".subckt {ds['cell']} {ports}\n.ends\n")
    for c in corner_matrix():
        deck = (converter.deck(ds, net, c, TEMPERATURES[0], tmp_path) if ref.kind == "converter"
                else bench.delay_deck(ds, net, c, TEMPERATURES[0]))
        assert re.search(rf"cornerMOSlv\.lib {c.mos_lib_section}$", deck, re.M)
        assert re.search(rf"cornerRES\.lib {c.res_lib_section}$", deck, re.M)
        assert re.search(rf"^Vdd vdd 0 {c.vdd}$", deck, re.M)


@pytest.mark.parametrize("lab", LABS)
def test_committed_table_is_whole(lab):
    path = report.REPORTS / f"{lab}_corners.csv"
    assert path.is_file(), f"run `make corners LAB={lab}`"
    rows = report.read_csv(path)
    assert report.check_rows(rows, report.measured_columns(labs.load_lab(lab))) == []
    md = (report.REPORTS / f"{lab}_corners.md").read_text()
    assert md.count("\n| ") - 1 - len(RES_SECTIONS) - 1 == len(rows)   # table rows + spread


@pytest.mark.parametrize("name", sorted(damage.DAMAGES))
def test_check_finds_damage(name):
    rows = report.read_csv(report.REPORTS / f"{LABS[0]}_corners.csv")
    assert report.check_rows(rows) == []
    problems = report.check_rows(damage.DAMAGES[name](rows))
    assert problems, name
