"""Template: doc drift, rows that abut (also with the kit's cells) under the kit's DRC,
the template check, and LEF views whose pins match the GDS."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from mcml import cells, kit, template as T
from mcml.harness.common import BUILD
from mcml.harness.drc import run_drc
from mcml.harness import lef as lefmod
from mcml.template_cells import FILLER_SLICES, filler_name
from mcml.template_check import check_cell, check_template

from cases import template_damage as damage
from cases import template_rows as rows

REPO = Path(__file__).resolve().parents[1]
OUT = BUILD / "test_template"


# --- docs/template.md is generated from mcml/template.py --------------------------------

def doc_is_current(text: str) -> bool:
    return text == T.markdown()


def test_doc_matches_generator():
    printed = subprocess.run([sys.executable, "-m", "mcml.template"], cwd=REPO, check=True,
                             capture_output=True, text=True).stdout
    doc = (REPO / "docs" / "template.md").read_text()
    assert printed == T.markdown()
    assert doc_is_current(doc), "docs/template.md is stale: run python -m mcml.template"


def test_doc_drift_is_caught():
    doc = (REPO / "docs" / "template.md").read_text()
    changed = doc.replace(f"| `VBP_Y` | {round(T.VBP_Y, 4)} |", "| `VBP_Y` | 3.0 |")
    assert changed != doc
    assert not doc_is_current(changed)


# --- registry ----------------------------------------------------------------------------

def test_build_all_writes_template_cells(tmp_path):
    paths = cells.build_all(tmp_path, kind="filler")
    names = {p.stem for p in paths}
    assert names == {filler_name(n) for n in FILLER_SLICES}
    for p in paths:
        assert check_template(p, p.stem) == [], p.stem


def test_unknown_builder_is_an_error(tmp_path):
    with pytest.raises(ModuleNotFoundError):
        cells.build_cell(cells.CellEntry("mcml_none_x_1", "mcml.no_such_module:build"),
                         tmp_path)


# --- rows under the kit's DRC ------------------------------------------------------------

@pytest.fixture(scope="module")
def row_layout():
    return rows.rows_layout(with_kit=True)


def test_rows_abut_drc_clean(row_layout):
    layout, top = row_layout
    gds = rows.write(layout, OUT / "rows.gds")
    names = {layout.cell(i.cell_index).name for i in top.each_inst()}
    assert {filler_name(n) for n in FILLER_SLICES} | set(rows.KIT_CELLS) <= names
    result = run_drc(gds, top.name, OUT / "drc_rows")
    assert result.clean, result.summary()


def test_metal1_spacing_damage_caught():
    layout, top = rows.rows_layout(with_kit=False)
    rows.metal1_spacing_cut(layout, top)
    gds = rows.write(layout, OUT / "rows_m1b.gds")
    result = run_drc(gds, top.name, OUT / "drc_rows_m1b")
    assert result.counts.get("M1.b", 0) > 0, result.summary()


# --- the template check ------------------------------------------------------------------

@pytest.mark.parametrize("slices", FILLER_SLICES)
def test_template_check_good(slices):
    assert check_cell(*damage.good(slices)) == []


def test_template_check_good_signal_pin():
    assert check_cell(*damage.good(2, signal_pin_y=(T.PIN_BAND_Y0 + T.PIN_BAND_Y1) / 2)) == []


@pytest.mark.parametrize("shrink_w, shrink_h, says", [
    (T.TRACK_PHASE_STEP, 0.0, "holds no Via1 landing"),   # misses the tracks at some phase
    (0.0, 0.01, "holds no Via1 landing"),                 # no landing fits its height
    (0.0, 0.01, "lower than"),
    (0.01, 0.0, "narrower than")])
def test_template_check_pin_without_via_access(shrink_w, shrink_h, says):
    y = (T.PIN_BAND_Y0 + T.PIN_BAND_Y1) / 2
    bad = check_cell(*damage.good(2, signal_pin_y=y, shrink_w=shrink_w, shrink_h=shrink_h))
    assert any(says in v for v in bad), bad


def test_template_check_pin_outside_band():
    bad = check_cell(*damage.good(2, signal_pin_y=T.NMOS_Y0 + 0.1))
    assert any("pin A outside the pin band" in v for v in bad), bad


def test_template_check_vbp_on_rail():
    bad = check_cell(*damage.vbp_on_vdd_rail())
    assert f"VBP track missing at y={T.VBP_Y:.2f}" in bad, bad
    assert "Metal2 on VDD rail" in bad, bad


def test_template_check_width_off_grid():
    bad = check_cell(*damage.width_off_grid())
    assert any(f"not on the {T.SITE_WIDTH} grid" in v for v in bad), bad


@pytest.mark.parametrize("net", ["VSS", "VDD"])
def test_template_check_rail_cut(net):
    bad = check_cell(*damage.rail_cut(net=net))
    assert any(v.startswith(f"{net} rail cut") for v in bad), bad


# --- LEF -----------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def filler_lefs(tmp_path_factory):
    # A folder per xdist worker: two workers writing one LEF folder race each other.
    out = tmp_path_factory.mktemp("lef")
    gds = {filler_name(n): cells.build_cell(cells.entry(filler_name(n)), out)
           for n in FILLER_SLICES}
    return gds, lefmod.write_lefs(gds, out)


@pytest.mark.parametrize("slices", FILLER_SLICES)
def test_lef_filler(filler_lefs, slices):
    gds, lefs = filler_lefs
    name = filler_name(slices)
    macro = lefmod.read_lef(lefs[name])[name]
    assert macro.size == pytest.approx((T.cell_width(slices), T.ROW_HEIGHT))
    assert macro.site == T.SITE_NAME and macro.cls == "CORE" and macro.symmetry == "X Y"
    layers = {p: {l for l, _ in pin.rects} for p, pin in macro.pins.items()}
    assert layers == {"VDD": {"Metal1"}, "VSS": {"Metal1"}, "VBN": {"Metal2"}, "VBP": {"Metal2"}}
    assert (macro.pins["VDD"].use, macro.pins["VSS"].use) == ("POWER", "GROUND")
    assert lefmod.compare_lef_gds(lefs[name], gds[name], name) == []


def test_lef_pin_moved_is_caught(filler_lefs, tmp_path):
    gds, lefs = filler_lefs
    name = filler_name(2)
    text = lefs[name].read_text()
    # Move the VBN rectangle up by 0.1 um: the LEF no longer matches the GDS pin.
    vbn = re.search(r"PIN VBN.*?END VBN", text, re.S).group(0)
    moved = re.sub(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)",
                   lambda m: "RECT {} {:.3f} {} {:.3f}".format(
                       m[1], float(m[2]) + 0.1, m[3], float(m[4]) + 0.1), vbn)
    assert moved != vbn
    bad_lef = tmp_path / f"{name}.lef"
    bad_lef.write_text(text.replace(vbn, moved))
    problems = lefmod.compare_lef_gds(bad_lef, gds[name], name)
    assert any(p.startswith("pin VBN on Metal2 differs") for p in problems), problems
