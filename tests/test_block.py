"""The block (issue 16): delay lines of every logic cell between kit flip-flops, placed
by the global placer and routed by OpenROAD-flow-scripts on our bias grid, then checked;
each check is also run on a damaged copy built by code (tests/cases/block_damage.py) and
must fail there.

The flow runs once per test session; xdist workers share it through a lock and a
pickled result under build/tests/shared/block. The module is one xdist group (make test
runs --dist loadgroup): one worker runs the flow and its checks while the others go on,
instead of several workers waiting on the lock."""
from __future__ import annotations

import fcntl
import os
import pickle
from pathlib import Path

import pytest

from mcml import cells
from mcml.block import checks, design as D, kit_access
from mcml.block.run import BlockResult, kit_libs, run_block
from mcml.harness.common import ToolError
from mcml.harness.drc import run_drc
from mcml.harness.lvs import run_lvs

from cases import block_damage as damage
from conftest import SHARED_TESTS

OUT = SHARED_TESTS / "block"
pytestmark = pytest.mark.xdist_group("block")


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
        result = run_block(write_report=False, root=OUT / "run", lines=D.ci_lines(D.collect_views()))
        done.write_bytes(pickle.dumps(result))
        stamp.write_text(run_id)
        return result


# --- the generator: the block follows the registry ---------------------------------------

def _fake_views(name: str, inputs=(), outputs=()) -> D.CellViews:
    p = Path("/nonexistent")
    return D.CellViews(name, p, p, {c: p for c in D.CORNERS}, p, list(inputs), list(outputs))


def _conns(net: D.Netlist, inst: str) -> dict[str, str]:
    return next(i.pins for i in net.instances if i.name == inst)


def test_netlist_grows_with_the_registry():
    buf = _fake_views("mcml_buf_x_1", ["A_P", "A_N"], ["Z_P", "Z_N"])
    before = D.netlist([buf], lines=2)
    after = D.netlist([buf, _fake_views("mcml_new_y_1", ["B_P", "B_N"], ["Y_P", "Y_N"])], lines=2)
    assert "mcml_new_y_1" not in before.verilog
    cells = [i.cell for i in after.instances if i.ours]
    assert cells.count("mcml_new_y_1") == cells.count("mcml_buf_x_1") == D.STAGES  # 2 lines
    # the new cell is chained: fed by the buffer before it
    assert _conns(after, "u_l0_s1") == {"VBN": "VBN", "VBP": "VBP", "B_P": "l0_s0_z_p",
                                        "B_N": "l0_s0_z_n", "Y_P": "l0_s1_y_p", "Y_N": "l0_s1_y_n"}


def test_a_two_input_cell_takes_its_second_pair_from_an_earlier_stage():
    buf = _fake_views("mcml_buf_x_1", ["A_P", "A_N"], ["Z_P", "Z_N"])
    and2 = _fake_views("mcml_and2_x_1", ["A_P", "A_N", "B_P", "B_N"], ["Z_P", "Z_N"])
    net = D.netlist([buf, and2], lines=1)
    c = _conns(net, "u_l0_s1")
    assert (c["A_P"], c["A_N"]) == ("l0_s0_z_p", "l0_s0_z_n")
    assert (c["B_P"], c["B_N"]) == ("l0_q_p", "l0_q_n")      # the head flip-flop
    # every output wire has a load: the next stage or a capture flip-flop
    loads = {n for i in net.instances for p, n in i.pins.items() if p in ("A_P", "A_N", "B_P", "B_N", "D")}
    outs = {n for i in net.instances if i.ours for p, n in i.pins.items() if p.startswith("Z_")}
    assert outs <= loads


def test_netlist_refuses_a_cell_without_a_differential_pair():
    with pytest.raises(D.ViewError):
        D.netlist([_fake_views("mcml_odd_1", ["A"], ["Z"])], lines=1)
    with pytest.raises(D.ViewError):
        D.netlist([_fake_views("mcml_odd_2", ["A_P"], ["Z_P", "Z_N"])], lines=1)


def test_block_holds_every_logic_cell_and_no_filler(block):
    logic = {e.name for e in cells.CELLS if not e.is_filler}
    assert {v.name for v in block.design.views} == logic
    masters = {i.master for i in block.placement.insts.values()}
    assert logic <= masters
    assert not {e.name for e in cells.CELLS if e.is_filler} & masters


def test_full_netlist_size():
    """The full design (make block-full) holds MIN_MCML instances of ours at the target
    utilisation of its core; the CI block is the same netlist with ci_lines() lines."""
    views = D.collect_views()
    net = D.netlist(views)
    assert len(net.ours) >= D.MIN_MCML
    area = {v.name: v.area() for v in views}
    total = sum(area[i.cell] if i.ours else D.kit_area(i.cell) for i in net.instances)
    assert total / D.core_um(net, views) ** 2 >= 0.5


def test_block_size(block):
    ours = [i for i in block.placement.insts.values() if i.master in {v.name for v in block.design.views}]
    assert len(ours) == D.ci_lines(block.design.views) * len(D.line_cells(block.design.views))
    assert len(ours) >= D.CI_MIN_MCML
    assert block.flow.metrics()["finish__design__instance__utilization"] >= 0.5


def test_nothing_of_ours_is_hand_placed(block):
    ours = {v.name for v in block.design.views}
    assert {i.status for i in block.placement.insts.values() if i.master in ours} == {"PLACED"}
    assert not (block.design.dir / "post_floorplan.tcl").exists()


# --- kit cells under the bias lines ------------------------------------------------------

def test_kit_access_finds_blocked_pins_and_the_block_avoids_them(block):
    acc = kit_access.kit_access()
    assert 0 < len(acc.blocked_cells) < acc.cells
    assert block.design.dont_use == acc.blocked_cells
    assert f"DONT_USE_CELLS = {' '.join(acc.blocked_cells)}" in block.design.config.read_text()
    assert block.blocked_used == []


def test_kit_access_tells_a_blocked_pin_from_a_free_one():
    vias = kit_access.via1_defs()
    lines = kit_access.bias_lines()
    y = lines[0]
    # a pin exactly under a line: no pad clears it; one in the middle of the band is free
    assert not kit_access.pin_reachable([(0.0, y - 0.15, 1.0, y + 0.15)], vias, lines)
    mid = (lines[0] + lines[-1]) / 2
    assert kit_access.pin_reachable([(0.0, mid - 0.15, 1.0, mid + 0.15)], vias, lines)


def test_blocked_cell_in_the_block_is_caught(block):
    bad = damage.with_blocked_cell(block.placement, block.design.dont_use[0])
    assert checks.blocked_kit_cells(bad, block.design.dont_use)


# --- detailed routing --------------------------------------------------------------------

def test_route_has_no_violations(block):
    assert block.route_violations == 0


def test_route_effort_is_read_from_the_logs(block, tmp_path):
    for step in ("grt", "drt"):
        e = block.effort[step]
        assert 0 < e.pin_access_s <= e.step_s
    assert block.effort["drt"].iterations >= 1
    cut = tmp_path / "5_2_route.log"      # a log cut before pin access ends
    text = (block.flow.logs / "5_2_route.log").read_text()
    cut.write_text(text[:text.index("DRT-0166")])
    with pytest.raises(ToolError):
        checks.route_effort(cut)


def test_route_violations_are_counted(block, tmp_path):
    log, rpt = damage.route_log_with_violations(block.flow.logs / "5_2_route.log",
                                                block.flow.reports / "5_route_drc.rpt", tmp_path)
    assert checks.route_violations(log, rpt) == 3


# --- the bias grid reaches every MCML instance -------------------------------------------

def test_bias_grid_reaches_every_instance(block):
    assert block.bias_problems == []


@pytest.mark.parametrize("how", ["line", "straps", "rewired", "off_line", "special"])
def test_bias_grid_check_catches_damage(block, how):
    pl, ours = block.placement, {v.name for v in block.design.views}
    first = block.design.netlist.ours[0]
    # the row of the first instance of ours loses its VBN line
    row_line = sorted(b for l, b in pl.wires["VBN"] if l == "Metal2").index(
        next(b for l, b in pl.wires["VBN"] if l == "Metal2"
             and checks._inside(pl.insts[first].pin_boxes["VBN"], b)))
    bad = {"line": lambda: damage.without_line(pl, "VBN", row_line),
           "straps": lambda: damage.without_straps(pl, "VBP"),
           "rewired": lambda: damage.bias_rewired(pl, first),
           "off_line": lambda: damage.moved_up_half_row(pl, first),
           "special": lambda: damage.bias_not_special(pl)}[how]()
    assert checks.check_bias_grid(bad, ours), f"damage '{how}' was not caught"


# --- no kit buffer in an MCML net --------------------------------------------------------

def test_mcml_nets_are_as_designed(block):
    assert block.net_problems == []


def test_a_buffer_in_an_mcml_net_is_caught(block, tmp_path):
    net = block.design.netlist.mcml_nets[0]
    bad = damage.verilog_with_buffer(block.flow.results / "6_final.v", net, tmp_path / "bad.v")
    found = checks.mcml_net_problems(block.design.netlist.instances, bad.read_text(),
                                     {v.name for v in block.design.views})
    assert any("u_damage_buf" in p for p in found), found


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
    bad = damage.cdl_without_instance(cdl, block.design.netlist.ours[-1], tmp_path / "bad.cdl")
    assert not run_lvs(block.flow.gds, bad, D.DESIGN, tmp_path / "lvs", run_mode="deep").match


def test_lvs_catches_a_missing_bias_line(block, tmp_path):
    """One row's VBN line removed from the merged GDS: that row's cells lose VBN."""
    pl = block.placement
    first = pl.insts[block.design.netlist.ours[0]]
    line = next(b for l, b in pl.wires["VBN"] if l == "Metal2"
                and checks._inside(first.pin_boxes["VBN"], b))
    y = (line[1] + line[3]) / 2 / pl.dbu
    bad = damage.gds_without_line(block.flow.gds, D.DESIGN, y, tmp_path / "bad.gds")
    cdl = OUT / "run" / "checks" / "lvs_in" / f"{D.DESIGN}.cdl"
    assert not run_lvs(bad, cdl, D.DESIGN, tmp_path / "lvs", run_mode="deep").match
