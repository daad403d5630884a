"""The block (issue 6): every library cell placed and routed by OpenROAD-flow-scripts
beside kit cells, then checked; each check is also run on a damaged copy built by code
(tests/cases/block_damage.py) and must fail there.

The flow runs once per test session (about 40 s on a 100 um core); xdist workers share
it through a lock and a pickled result under build/tests/block."""
from __future__ import annotations

import fcntl
import os
import pickle
from pathlib import Path

import pytest

from mcml import cells
from mcml.block import checks, design as D
from mcml.block.run import BlockResult, kit_libs, run_block
from mcml.harness.drc import run_drc
from mcml.harness.lvs import run_lvs

from cases import block_damage as damage
from conftest import SHARED_TESTS

OUT = SHARED_TESTS / "block"


@pytest.fixture(scope="session")
def block() -> BlockResult:
    """One flow per pytest run: xdist workers of the same run share it (same
    PYTEST_XDIST_TESTRUNUID); a new run always starts afresh."""
    OUT.mkdir(parents=True, exist_ok=True)
    run_id = os.environ.get("PYTEST_XDIST_TESTRUNUID", f"pid{os.getpid()}")
    done, stamp = OUT / "result.pickle", OUT / "result.run"
    with open(OUT / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if done.exists() and stamp.exists() and stamp.read_text() == run_id:
            return pickle.loads(done.read_bytes())
        done.unlink(missing_ok=True)
        result = run_block(write_report=False, root=OUT / "run")
        done.write_bytes(pickle.dumps(result))
        stamp.write_text(run_id)
        return result


# --- the generator: the block follows the registry ---------------------------------------

def _fake_views(name: str, inputs=(), outputs=()) -> D.CellViews:
    p = Path("/nonexistent")
    return D.CellViews(name, p, p, {c: p for c in D.CORNERS}, p, list(inputs), list(outputs))


def test_netlist_grows_with_the_registry():
    views = [_fake_views("mcml_fill_1"),
             _fake_views("mcml_buf_x_1", ["A_N", "A_P"], ["Z_N", "Z_P"])]
    before = D.netlist(views)
    views.append(_fake_views("mcml_new_y_1", ["B_N", "B_P"], ["Y_N", "Y_P"]))
    after = D.netlist(views)
    assert "mcml_new_y_1" not in before.verilog
    assert "u_mcml_new_y_1" in after.ours and "u_mcml_new_y_1" in after.group
    # the new cell is chained: fed by the buffer's outputs, driving the block's outputs
    line = next(l for l in after.verilog.splitlines() if "u_mcml_new_y_1" in l)
    assert ".B_P(s1_p)" in line and ".Y_P(out_p)" in line and ".VBN(VBN)" in line
    assert ".Z_P(s1_p)" in next(l for l in after.verilog.splitlines() if "u_mcml_buf_x_1" in l)


def test_netlist_refuses_a_cell_without_a_differential_pair():
    with pytest.raises(D.ViewError):
        D.netlist([_fake_views("mcml_odd_1", ["A"], ["Z"])])


def test_block_holds_every_registry_cell(block):
    assert {v.name for v in block.design.views} == {e.name for e in cells.CELLS}
    for e in cells.CELLS:
        assert f" u_{e.name} (" in block.design.netlist.verilog


# --- detailed routing --------------------------------------------------------------------

def test_route_has_no_violations(block):
    assert block.route_violations == 0


def test_route_violations_are_counted(block, tmp_path):
    log, rpt = damage.route_log_with_violations(block.flow.logs / "5_2_route.log",
                                                block.flow.reports / "5_route_drc.rpt", tmp_path)
    assert checks.route_violations(log, rpt) == 3


# --- placement: one row, abutting, bias from the ports -----------------------------------

@pytest.fixture(scope="module")
def placement(block):
    return checks.parse_placement((OUT / "run" / "checks" / "placement.txt").read_text())


def _check(block, pl):
    return checks.check_placement(pl, block.design.netlist.group, {v.name for v in block.design.views})


def test_placement_abuts_in_one_row(block, placement):
    assert _check(block, placement) == []
    group = [placement.insts[g] for g in block.design.netlist.group]
    ours = {v.name for v in block.design.views}
    assert any(i.master.startswith("sg13g2_") for i in group)
    assert ours <= {i.master for i in group}


@pytest.mark.parametrize("how", ["shift", "row", "flip", "bias", "missing", "special", "pin",
                                 "order"])
def test_placement_check_catches_damage(block, placement, how):
    group = block.design.netlist.group
    ours = block.design.netlist.ours
    damaged = {
        "shift": lambda: damage.shifted(placement, group[-1], placement.dbu * 48 // 100),
        "row": lambda: damage.moved_up(placement, ours[0]),
        "flip": lambda: damage.flipped(placement, ours[-1]),
        "bias": lambda: damage.bias_rewired(placement, ours[0]),
        "missing": lambda: damage.without_master(placement, block.design.views[-1].name),
        "special": lambda: damage.bias_not_special(placement),
        "pin": lambda: damage.bias_pin_lowered(placement),
        "order": lambda: placement,
    }[how]()
    if how == "order":   # a kit driver between two of our cells breaks the bias line
        group = [*ours[:1], "u_drv_p", *ours[1:], "u_drv_n"]
    found = checks.check_placement(damaged, group, {v.name for v in block.design.views})
    assert found, f"damage '{how}' was not caught"
    if how == "order":
        assert any("breaks the run" in p for p in found), found


# --- timing ------------------------------------------------------------------------------

def _sta(block, libs, sdc, out, spef=None):
    r = block.flow.results
    return checks.run_sta(libs, r / "6_final.v", sdc, spef or r / "6_final.spef", D.DESIGN, out,
                          unrouted=D.template.BIAS_PINS)


def test_sta_with_an_unannotated_signal_net_fails(block, tmp_path):
    spef = damage.spef_without_first_net(block.flow.results / "6_final.spef", tmp_path / "bad.spef")
    r = _sta(block, kit_libs() + [v.libs["typ"] for v in block.design.views],
             block.flow.results / "6_final.sdc", tmp_path, spef)
    assert any(p.startswith("parasitics") for p in r.problems), r.problems


def test_sta_binds_annotates_and_constrains(block):
    assert block.sta.clean, block.sta.problems
    assert block.sta.worst_slack is not None and block.sta.worst_slack > 0


def test_sta_without_our_liberty_fails(block, tmp_path):
    r = _sta(block, kit_libs(), block.flow.results / "6_final.sdc", tmp_path)
    assert any(p.startswith("NOLIB") for p in r.problems)


def test_sta_without_output_delay_fails(block, tmp_path):
    sdc = damage.sdc_without_output_delay(block.flow.results / "6_final.sdc", tmp_path / "bad.sdc")
    r = _sta(block, kit_libs() + [v.libs["typ"] for v in block.design.views], sdc, tmp_path)
    assert any(p.startswith("check_setup") for p in r.problems)


# --- DRC and LVS of the merged GDS -------------------------------------------------------

def test_drc_clean(block):
    assert block.drc.clean, block.drc.summary()


def test_drc_catches_a_sliver(block, tmp_path):
    bad = damage.gds_with_sliver(block.flow.gds, D.DESIGN, tmp_path / "bad.gds")
    assert not run_drc(bad, D.DESIGN, tmp_path / "drc").clean


def test_lvs_matches(block):
    assert block.lvs.match, block.lvs.summary()


def test_lvs_catches_a_missing_instance(block, tmp_path):
    cdl = OUT / "run" / "checks" / "lvs_in" / f"{D.DESIGN}.cdl"
    bad = damage.cdl_without_instance(cdl, "u_drv_n", tmp_path / "bad.cdl")
    assert not run_lvs(block.flow.gds, bad, D.DESIGN, tmp_path / "lvs", run_mode="deep").match
