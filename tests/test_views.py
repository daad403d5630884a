"""Library views and the checks CI runs on them (issue 5). Every check is also run on a
damaged copy built by code (tests/cases/views_damage.py, views_rows.py) and must fail."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from mcml import cells, template as T
from mcml.cells import CELLS
from mcml.harness import lef as lefmod
from mcml.harness.drc import run_drc
from mcml.harness.lvs import run_lvs
from mcml.harness.pex import extract
from mcml.views import liberty, sta, xor_check
from mcml.views.generate import CORNER_ORDER, VIEWS, draw, generate

from cases import views_damage as damage
from cases import views_rows as rows
from conftest import BUILD_TESTS, buffer_or_filler, tiered

OUT = BUILD_TESTS / "views" / os.environ.get("PYTEST_XDIST_WORKER", "main")
LAB_CELLS = [e for e in CELLS if not e.is_filler]
# The arc re-simulated: the first input's P pin to the first output's P pin, cell_rise,
# at the middle of the grid.
RESIM_POINT = (1, 1)
TOLERANCE = 0.10


def stale(fresh: Path, committed: Path) -> str | None:
    """Why a committed view is not what was just regenerated, or None when every byte agrees."""
    if fresh.read_bytes() == committed.read_bytes():
        return None
    return f"{committed.relative_to(VIEWS.parent)} is stale: run make views CELLS={committed.parent.name}"


@pytest.fixture(scope="module")
def regen():
    """What `make views` draws before it characterises: every cell's GDS and its LEF."""
    work = OUT / "work"
    if work.exists():
        shutil.rmtree(work)
    gds, lefs = draw(CELLS, work)
    return lefs, work / "gds"


# --- determinism --------------------------------------------------------------------------

def test_views_are_the_shipped_registry():
    """One folder per shipped cell, each with its LEF and one Liberty per corner."""
    expect = {f"{e.name}/{e.name}.lef" for e in CELLS} | \
             {f"{e.name}/{liberty.lib_name(e.name, c)}.lib" for e in CELLS for c in CORNER_ORDER}
    found = {str(p.relative_to(VIEWS)) for p in VIEWS.rglob("*") if p.is_file()}
    assert found == expect, (sorted(found - expect), sorted(expect - found))


@pytest.mark.parametrize("name", [e.name for e in CELLS])
def test_lef_regenerates_byte_for_byte(regen, name):
    lefs, _ = regen
    assert stale(lefs[name], VIEWS / name / f"{name}.lef") is None


@pytest.mark.parametrize("name, corner", tiered(
    [(e.name, c) for e in CELLS for c in CORNER_ORDER],
    fast=lambda n, c: buffer_or_filler(n) and c == "typical"))
def test_liberty_regenerates_byte_for_byte(name, corner):
    """Everything `make views` does for one cell at one corner (build, extract,
    characterise), compared with the committed Liberty byte for byte."""
    out = OUT / "liberty" / f"{name}_{corner}"
    if out.exists():
        shutil.rmtree(out)
    generate([cells.entry(name)], out_dir=out / "views", corners=(corner,), work=out / "work")
    lib = Path(name) / f"{liberty.lib_name(name, corner)}.lib"
    assert stale(out / "views" / lib, VIEWS / lib) is None


def test_changed_byte_is_caught(tmp_path):
    committed = sorted(VIEWS.rglob("*.lib"))[0]
    changed = tmp_path / committed.name
    changed.write_text(committed.read_text().replace("nom_voltage : ", "nom_voltage :  ", 1))
    assert stale(changed, committed) == (f"views/{committed.parent.name}/{committed.name} is "
                                         f"stale: run make views CELLS={committed.parent.name}")
    assert stale(committed, committed) is None


# --- the kit's units and thresholds, exactly ------------------------------------------------

def header_differences(text: str, corner: str) -> list[str]:
    lines = set(text.splitlines())
    return [f"{k} {v}" for k, v in liberty.kit_header(corner).items() if f"  {k} {v};" not in lines]


@pytest.mark.parametrize("corner", CORNER_ORDER)
def test_liberty_header_is_the_kits(corner):
    for lib in _libs(corner):
        assert header_differences(lib.read_text(), corner) == [], lib.name
    assert liberty.kit_header(corner)["time_unit"] == ': "1ns"'


def test_changed_unit_is_caught():
    lib = _libs("typical")[0]
    bad = lib.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    assert header_differences(bad, "typical") == ['time_unit : "1ns"']


# --- LEF ----------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [e.name for e in CELLS])
def test_lef_matches_gds(regen, name):
    _, gds = regen
    lef = VIEWS / name / f"{name}.lef"
    macro = lefmod.read_lef(lef)[name]
    assert (macro.cls, macro.site) == ("CORE", T.SITE_NAME)
    for bias in T.BIAS_PINS:
        assert {layer for layer, _ in macro.pins[bias].rects} == {"Metal2"}, bias
    assert lefmod.compare_lef_gds(lef, gds / f"{name}.gds", name) == []


def test_lef_pin_moved_is_caught(regen, tmp_path):
    _, gds = regen
    e = (LAB_CELLS or CELLS)[0]
    pin = e.cell.datasheet["pins"]["inputs"][0] if LAB_CELLS else "VBN"
    bad = tmp_path / f"{e.name}.lef"
    bad.write_text(damage.lef_pin_moved((VIEWS / e.name / f"{e.name}.lef").read_text(), pin))
    problems = lefmod.compare_lef_gds(bad, gds / f"{e.name}.gds", e.name)
    assert any(p.startswith(f"pin {pin} on ") for p in problems), problems


def test_lef_obs_removed_is_caught(regen, tmp_path):
    _, gds = regen
    e = (LAB_CELLS or CELLS)[0]
    bad = tmp_path / f"{e.name}.lef"
    bad.write_text(damage.lef_obs_removed((VIEWS / e.name / f"{e.name}.lef").read_text()))
    problems = lefmod.compare_lef_gds(bad, gds / f"{e.name}.gds", e.name)
    assert any("not covered by a pin or OBS" in p for p in problems), problems


# --- DRC: alone, arrayed with itself (N / FS rows), beside the kit's cells ----------------

@pytest.fixture(scope="module")
def library():
    return rows.library_layout()


def test_library_rows_drc_clean(library):
    layout, top, where = library
    gds = rows.write(layout, OUT / "library.gds")
    result = run_drc(gds, top.name, OUT / "drc_library")
    assert result.clean, rows.marker_cells(result.report, where)


def test_spacing_cut_is_caught():
    layout, top, where = rows.library_layout()
    rows.spacing_cut(layout, top, where, CELLS[-1].name)
    gds = rows.write(layout, OUT / "library_m1b.gds")
    result = run_drc(gds, top.name, OUT / "drc_library_m1b")
    assert result.counts.get("M1.b", 0) > 0, result.summary()


# --- LVS of each cell with logic, and the damaged layouts --------------------------------

@pytest.mark.parametrize("name", [e.name for e in LAB_CELLS])
def test_lvs_clean_and_damage_caught(regen, name):
    _, gds = regen
    cdl = cells.load_cell(name).cdl
    good = run_lvs(gds / f"{name}.gds", cdl, name, OUT / "lvs" / name)
    assert good.match, good.summary()
    ds = cells.load_cell(name).datasheet
    # The buffer is symmetric (A_P/A_N swap is a mirror image), so an input is swapped
    # with an output: the labels move, the devices do not.
    a, z = ds["pins"]["inputs"][0], ds["pins"]["outputs"][0]
    cases = {
        "contact": damage.gate_contacts_removed(gds / f"{name}.gds", name, OUT / "bad_cont.gds")[0],
        "swap": damage.labels_swapped(gds / f"{name}.gds", name, a, z, OUT / "bad_swap.gds"),
        "cut": damage.inner_node_cut(gds / f"{name}.gds", name, OUT / "bad_cut.gds")[0],
    }
    for what, bad in cases.items():
        result = run_lvs(bad, cdl, name, OUT / "lvs" / f"{name}_{what}")
        assert not result.match, f"damage '{what}' not caught by LVS"


# --- OpenSTA ------------------------------------------------------------------------------

def _libs(corner: str, root: Path = VIEWS) -> list[Path]:
    name_of = lambda e: liberty.lib_name(e.name, corner)
    return [root / e.name / f"{name_of(e)}.lib" for e in CELLS]


@pytest.mark.parametrize("corner", CORNER_ORDER)
def test_sta_reads_liberty_beside_kit(corner):
    result = sta.check(_libs(corner), corner, OUT / "sta" / corner)
    assert result.ok, result.problems


def test_sta_damaged_liberty_is_caught(tmp_path):
    e = (LAB_CELLS or CELLS)[0]
    lib = VIEWS / e.name / f"{liberty.lib_name(e.name, 'typical')}.lib"
    text = lib.read_text()
    # one table row one value short
    bad_text = re.sub(r'"([\d.]+), ([\d.]+), ([\d.]+)", \\', r'"\1, \2", \\', text, count=1)
    if bad_text == text:   # a cell without tables: drop a pin's closing brace instead
        bad_text = text.replace("    pg_pin (VSS) {", "    pg_pin (VSS) ", 1)
    assert bad_text != text
    bad = tmp_path / lib.name
    bad.write_text(bad_text)
    result = sta.check([bad], "typical", tmp_path / "sta")
    assert not result.ok


# --- one arc re-simulated fresh -----------------------------------------------------------

def _table_value(text: str, cell: str, pin: str, related: str) -> float:
    i1, i2, values = liberty.read_table(text, cell, pin, related, "cell_rise")
    i, j = RESIM_POINT
    assert (i1[i], i2[j]) == (liberty.SLEWS[i], liberty.LOADS[j])
    return values[i][j]


@pytest.mark.parametrize("name", tiered([e.name for e in LAB_CELLS], buffer_or_filler))
def test_resimulated_arc_within_tolerance(regen, name):
    _, gds = regen
    ds = cells.load_cell(name).datasheet
    pin, related = ds["pins"]["outputs"][0], ds["pins"]["inputs"][0]
    pex = extract(gds / f"{name}.gds", name, OUT / "resim" / name / "pex")
    i, j = RESIM_POINT
    fresh = liberty.resimulate(ds, pex, "typical", pin, related, "cell_rise",
                               liberty.SLEWS[i], liberty.LOADS[j], OUT / "resim" / name)
    text = (VIEWS / name / f"{liberty.lib_name(name, 'typical')}.lib").read_text()
    table = _table_value(text, name, pin, related)
    assert abs(table - fresh) <= TOLERANCE * fresh, (table, fresh)
    # damaged copy: that delay halved
    halved = damage.liberty_value_scaled(text, name, pin, related, "cell_rise", i, j, 0.5)
    bad = _table_value(halved, name, pin, related)
    assert abs(bad - fresh) > TOLERANCE * fresh, (bad, fresh)


# --- no kit cell in disguise -----------------------------------------------------------------

def test_no_cell_equals_a_kit_cell(regen):
    _, gds = regen
    assert xor_check.find_copies({e.name: gds / f"{e.name}.gds" for e in CELLS}) == []


def test_kit_copy_is_found(tmp_path):
    copy = damage.kit_copy(tmp_path / "copy.gds")
    found = xor_check.find_copies({"mcml_copy_1": copy})
    assert any("== sg13g2_inv_1" in f for f in found), found
