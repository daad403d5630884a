"""Lab 4: the DCO delay stage, its damaged copies caught by the level that should catch
them, and the oscillator judges failing figures out of their limits."""
from __future__ import annotations

import numpy as np
import pytest

from mcml.grader import oscillator as osc
from mcml.harness.common import BUILD
from mcml.harness.drc import run_drc
from mcml.harness.lvs import run_lvs
from mcml.template_check import check_template
from tests.cases import lab4_damaged as dmg

OUT = BUILD / "tests" / "lab4"


@pytest.fixture(scope="module")
def gds():
    return dmg.good(OUT / "good" / f"{dmg.CELL}.gds")


def cdl():
    from mcml.cells import load_cell
    return load_cell(dmg.CELL).cdl


def test_cross_node_cut_passes_template_and_drc_but_not_lvs():
    bad = dmg.cross_node_cut(OUT / "cut" / f"{dmg.CELL}.gds")
    assert check_template(bad, dmg.CELL) == []
    assert run_drc(bad, dmg.CELL, OUT / "cut" / "drc").clean
    res = run_lvs(bad, cdl(), dmg.CELL, OUT / "cut" / "lvs")
    assert not res.match


def test_vbp_moved_onto_the_rail_fails_the_template(gds):
    bad = dmg.vbp_on_rail(gds, OUT / "vbp" / f"{dmg.CELL}.gds")
    found = check_template(bad, dmg.CELL)
    assert any("VBP track missing" in v for v in found), found
    assert any("Metal2 on VDD rail" in v for v in found), found
    assert check_template(gds, dmg.CELL) == []


def _rows(fs, swing=0.3, corner="typical", temp=27):
    return [{"corner": corner, "temp": temp, "code": k, "f": f, "swing": swing} for k, f in enumerate(fs)]


def test_monotonic_judge_fails_a_step_down():
    good = _rows(np.linspace(0.5e9, 2e9, 16))
    assert osc.judge_monotonic(good)[0]
    fs = list(np.linspace(0.5e9, 2e9, 16))
    fs[8] = fs[7] * 0.99            # the 7 -> 8 step of a binary DAC falls
    ok, _, bad = osc.judge_monotonic(_rows(fs))
    assert not ok and "code 7" in bad[0]


def test_range_judge_fails_below_the_limit():
    assert osc.judge_range(_rows(np.linspace(0.5e9, 1.5e9, 16)), 2.0)[0]
    assert not osc.judge_range(_rows(np.linspace(1.0e9, 1.3e9, 16)), 2.0)[0]


def test_swing_and_oscillation_judges_fail_a_dead_run():
    rows = _rows(np.linspace(0.5e9, 2e9, 16))
    rows[3] |= {"f": 0.0, "swing": 0.01}
    assert not osc.judge_oscillates(rows)[0]
    assert not osc.judge_swing(rows, 0.2)[0]
    assert osc.judge_swing(_rows(np.linspace(0.5e9, 2e9, 16)), 0.2)[0]


def test_analyse_reads_frequency_and_swing(tmp_path):
    t = np.arange(0, 10e-9, 1e-12)
    f = 1.25e9
    vp = 1.0 + 0.15 * np.sin(2 * np.pi * f * t)
    vn = 1.0 - 0.15 * np.sin(2 * np.pi * f * t)
    path = tmp_path / "w.dat"
    np.savetxt(path, np.column_stack([t, vp, t, vn]))
    m = osc.analyse(path)
    assert abs(m["f"] / f - 1) < 1e-3 and abs(m["swing"] - 0.3) < 1e-3
    np.savetxt(path, np.column_stack([t, np.full_like(t, 1.0), t, np.full_like(t, 0.9)]))
    assert osc.analyse(path)["f"] == 0.0


# --- the ring block ----------------------------------------------------------------------

def test_ring_wired_straight_is_drc_clean_but_fails_lvs():
    from mcml.cells import load_cell
    bad = dmg.ring_not_crossed(OUT / "straight" / f"{dmg.BLOCK}.gds")
    assert check_template(bad, dmg.BLOCK) == []
    assert run_drc(bad, dmg.BLOCK, OUT / "straight" / "drc").clean
    assert not run_lvs(bad, load_cell(dmg.BLOCK).cdl, dmg.BLOCK, OUT / "straight" / "lvs").match


def test_block_lef_regenerates_byte_for_byte_and_matches_its_pins():
    from mcml.cells import load_cell
    from mcml.harness.lef import compare_lef_gds
    from mcml.stage.dco_ring import write_lef
    committed = load_cell(dmg.BLOCK).folder / f"{dmg.BLOCK}.lef"
    (OUT / "lef").mkdir(parents=True, exist_ok=True)
    fresh = write_lef(OUT / "lef" / f"{dmg.BLOCK}.lef")
    assert fresh.read_bytes() == committed.read_bytes(), "run python -m mcml.stage.dco_ring"
    assert compare_lef_gds(committed, BUILD / "lef_block" / "gds" / f"{dmg.BLOCK}.gds", dmg.BLOCK) == []


def test_extracted_ring_oscillates_and_tunes_at_typical():
    """The fast tier's one run of the oscillator levels: the drawn block, extracted as the
    grader's sweep extracts it, at typical 27 C, codes 0 and 15 (make lab4-table and the
    slow test below run every code and condition). The swing judge is not asserted here:
    the reference misses its 0.2 V at code 0 (0.165 V, reports/lab4.md), which keeps the
    block a draft; the slow test's full grade fails on it until the design is mended."""
    from mcml.cells import build_cell, entry, load_cell
    ds = load_cell(dmg.BLOCK).datasheet
    out = OUT / "sweep_fast"
    gds = build_cell(entry(dmg.BLOCK), out / "gds")
    res = osc.sweep(ds, osc.sweep_netlist(gds, dmg.BLOCK, out), out, 2, codes=(0, 15),
                    conditions=[("typical", 27)], startup=(), progress=False)
    for name in ("oscillation", "monotonic", "range"):
        ok, detail, bad = osc.judge(name, ds, res)
        assert ok, (name, detail, bad)
    assert all(r["swing"] > 0.1 for r in res["rows"]), res["rows"]


@pytest.mark.slow
def test_grade_of_the_ring_block_meets_the_issue_targets():
    """The full grade (every code, typical and slow, -40/27/125 C, about 40 min on 3 jobs):
    every level runs; oscillation, monotonic code-to-frequency and the 2:1 range of issue 11
    hold. Swing and start-up are not asserted: the reference misses its 0.2 V
    (reports/lab4.md), which keeps the block a draft."""
    from mcml.grader.engine import PASS, grade
    v = grade(dmg.BLOCK, jobs=3)
    s = v.statuses()
    for name in ("template", "drc", "lvs", "extraction", "oscillation", "monotonic", "range"):
        assert s[name] == PASS, v.table()
    assert s["swing"] in ("pass", "fail") and s["startup"] in ("pass", "fail"), v.table()


def test_skeleton_fails_exactly_what_it_leaves_undone():
    from mcml import labs
    from mcml.grader.engine import FAIL, NOT_RUN, PASS, Grader
    from tests.cases import lab4_skeleton as skel
    g = skel.skeleton(OUT / "skeleton" / f"{skel.CELL}.gds")
    v = Grader(labs.load_lab("lab4"), g, OUT / "skeleton_grade", progress=lambda m: None).run()
    s = v.statuses()
    assert (s["template"], s["drc"], s["lvs"]) == (PASS, PASS, FAIL), v.table()
    assert all(s[n] == NOT_RUN for n in ("extraction", "function", "swing", "delay")), v.table()


def test_released_labs_leave_out_a_lab_with_a_draft_reference(capsys, monkeypatch):
    """make all grades the released labs; a lab whose reference is still a draft is named,
    not graded (it is graded by name), and not counted as a pass."""
    from mcml import labs
    from mcml.cells import load_cell
    from mcml.grader import engine
    assert labs.draft_references(labs.load_lab("lab1")) == []
    assert labs.draft_references(labs.load_lab("lab4")) == [
        c for c in labs.load_lab("lab4").cells if load_cell(c).draft]
    graded = []
    monkeypatch.setattr(labs, "lab_names", lambda: ["lab4"])
    monkeypatch.setattr(engine, "grade", lambda name, cell=None: graded.append(name))
    if labs.draft_references(labs.load_lab("lab4")):
        assert engine.grade_all() == 1          # nothing graded is no pass
        assert graded == [] and "still draft" in capsys.readouterr().err
