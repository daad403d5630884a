"""Series-gated cells (cells/<name>/ drawn by mcml/stage/series.py): the truth table after
extraction, and damaged copies caught (their template, DRC and LVS as built are checked
with every registry cell in test_cells.py)."""
from pathlib import Path

import pytest

from mcml import template as T
from mcml.harness.common import BUILD
from mcml.harness.lvs import run_lvs
from mcml.stage.series_checks import CELLS, function
from mcml.template_check import check_template
from tests.cases import gates_damaged as dmg

OUT = BUILD / "tests" / "gates"
NAMES = dmg.series_cells()


def test_the_family_is_found():
    assert {"mcml_and2_pmos_1", "mcml_nand2_pmos_1", "mcml_or2_pmos_1", "mcml_nor2_pmos_1",
            "mcml_mux2_pmos_1", "mcml_xor2_pmos_1", "mcml_xnor2_pmos_1"} <= set(NAMES)


@pytest.fixture(scope="module", params=NAMES)
def cell(request):
    name = request.param
    return name, dmg.good(name, OUT / name / f"{name}.gds")


def _cdl(name: str) -> Path:
    return CELLS / name / f"{name}.cdl"


def test_landing_check_catches_metal2_at_a_pin(cell):
    name, gds = cell
    bad = dmg.metal2_at_pin(gds, OUT / name / "m2_at_pin.gds", dmg.swap_pair(name)[0] + "_P")
    assert any("internal Metal2" in v for v in check_template(bad, name))


def test_metal3_reach_check_catches_a_boxed_pin(cell):
    name, gds = cell
    bad = dmg.metal2_boxing_pin(gds, OUT / name / "m2_boxing_pin.gds", dmg.swap_pair(name)[0] + "_P")
    found = check_template(bad, name)
    assert any("no Via2 up to a Metal3 track" in v for v in found), found
    assert not any("within Mn_b of its Via1 landing" in v for v in found), found


def test_metal3_reach_fails_on_the_platform_tracks(cell, monkeypatch):
    """Why the block lays its own Metal3 tracks: the platform's (0.48 apart from the die
    origin) cross the rows, which sit on the 0.42 grid, 0.06 apart in phase; at some
    phase a pin boxed in by the cell's internal Metal2 reaches none of them."""
    name, gds = cell
    monkeypatch.setattr(T, "METAL3_TRACK_PITCH", 0.48)
    found = []
    for k in range(8):
        monkeypatch.setattr(T, "METAL3_TRACK_OFFSET", round(0.06 * k, 2))
        found += [v for v in check_template(gds, name) if "no Via2 up to a Metal3 track" in v]
    assert found


def test_lvs_catches_swapped_inputs(cell):
    name, gds = cell
    a, b = dmg.swap_pair(name)
    bad = dmg.inputs_swapped(gds, OUT / name / "swapped.gds", a, b)
    assert not run_lvs(bad, _cdl(name), name, OUT / name / "lvs_swapped").match


def test_lvs_catches_a_cut_inner_node(cell):
    name, gds = cell
    bad = dmg.inner_node_cut(gds, OUT / name / "cut.gds")
    assert not run_lvs(bad, _cdl(name), name, OUT / name / "lvs_cut").match


def test_function_after_extraction(cell):
    name, gds = cell
    ok, rows = function(name, gds, out=OUT / name / "function")
    assert ok, rows


def test_function_check_catches_swapped_outputs(cell):
    name, gds = cell
    bad = dmg.outputs_swapped(gds, OUT / name / "z_swapped.gds")
    ok, rows = function(name, bad, out=OUT / name / "function_z_swapped")
    assert not ok, rows


@pytest.mark.parametrize("name", NAMES)
def test_shares_the_rows_bias_with_the_buffer(name):
    """VBN and VBP are shared by a row: the gate keeps the buffer's tail, loads and bias
    devices (only its pairs are wider, levels=2)."""
    from mcml.cells import load_cell
    from mcml.stage.sizes import row_bias_mismatch, size_stage_drawn
    t = load_cell(name).datasheet["targets"]
    sz = load_cell(name).sizes()
    assert sz.upper is not None and sz.pair[0] > sz.buffer_pair[0]
    assert row_bias_mismatch(sz, size_stage_drawn(t["i_ss"], t["swing"], t["nm"], "pmos")) == []


def test_row_bias_check_catches_a_gate_specific_tail_or_load():
    from dataclasses import replace
    from mcml.stage.sizes import row_bias_mismatch, size_stage_drawn
    buf = size_stage_drawn(50e-6, 0.35, 0.10, "pmos")
    gate = size_stage_drawn(50e-6, 0.35, 0.10, "pmos", levels=2)
    assert row_bias_mismatch(gate, buf) == []
    wider_tail = replace(gate, tail=(gate.tail[0] * 2, *gate.tail[1:]))
    assert any(m.startswith("tail") for m in row_bias_mismatch(wider_tail, buf))
    other_load = replace(gate, load_size=(1.2, *gate.load_size[1:]))
    assert any(m.startswith("load_size") for m in row_bias_mismatch(other_load, buf))
    own_replica = replace(gate, buffer_pair=gate.pair)
    assert any(m.startswith("bench") for m in row_bias_mismatch(own_replica, buf))


@pytest.mark.parametrize("name", ["mcml_xor2_pmos_1", "mcml_mux2_pmos_1"])
def test_net_caps_names_every_net_as_the_cdl(name):
    """series_checks caps: Magic's unnamed inner nets come out under their CDL names."""
    from mcml.stage.series_checks import _device_nets, net_caps
    cdl = _cdl(name).read_text().splitlines()
    nets = {n for d, g, s in _device_nets(cdl) for n in (d, g, s)} | {"VDD", "VSS"}
    caps = net_caps(name, dmg.good(name, OUT / name / f"{name}.gds"), OUT / name / "caps")
    assert set(caps) == nets and all(c > 0 for c in caps.values())


def test_net_caps_leaves_a_net_unnamed_when_the_layout_is_not_the_cdl():
    name = "mcml_xor2_pmos_1"
    from mcml.stage.series_checks import net_caps
    a, b = dmg.swap_pair(name)
    bad = dmg.inputs_swapped(dmg.good(name, OUT / name / f"{name}.gds"),
                             OUT / name / "caps_swapped.gds", a, b)
    caps = net_caps(name, bad, OUT / name / "caps_swapped")
    assert any(n.startswith("a_") for n in caps)
