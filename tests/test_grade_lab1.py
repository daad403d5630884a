"""The grader on lab 1: the student skeleton and two damaged references are rejected level
by level, through the engine and the command line; the delay level holds a design limit
that a slowed cell misses."""
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

from cases import lab1_damaged, lab1_rejects, lab1_skeleton
from conftest import BUILD_TESTS, ROOT
from mcml import labs
from mcml.grader import engine
from mcml.grader.cli import main as grade_cli
from mcml.grader.performance import check_performance, judge_delay, reference_rows

OUT = BUILD_TESTS / "grade_lab1"
CELL = "mcml_buf_pmos_1"
LATE = ("extraction", "function", "swing", "delay")


def _quiet(msg):   # the engine's progress, kept out of pytest's output
    pass


@pytest.fixture(scope="module")
def lab():
    return labs.load_lab("lab1")


@pytest.fixture(scope="module")
def reference_gds() -> Path:
    return lab1_damaged.good(OUT / "reference" / f"{CELL}.gds")


def _grade(gds: Path, tag: str) -> engine.Verdict:
    return engine.grade("lab1", gds, OUT / tag, progress=_quiet)


def test_skeleton_fails_exactly_the_unfinished_levels():
    gds = lab1_skeleton.skeleton(OUT / "skeleton" / f"{CELL}.gds")
    v = _grade(gds, "skeleton")
    assert v.statuses() == {"template": "pass", "drc": "pass", "lvs": "fail",
                            **{n: "not run" for n in LATE}}, v.table()
    lvs = v.level("lvs").evidence
    assert any("P" in d for d in map(str, lvs["unmatched_devices"])), lvs   # the loads
    assert not v.passed


def _cli(gds: Path, tag: str) -> tuple[int, dict, ET.Element]:
    js, ju = OUT / tag / "cli.json", OUT / tag / "cli.junit.xml"
    for f in (js, ju):
        f.unlink(missing_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run([sys.executable, "-m", "mcml.grader.cli", "lab1", str(gds),
                           "--json", str(js), "--junit", str(ju)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=900)
    assert js.is_file() and ju.is_file(), proc.stderr[-2000:]
    return proc.returncode, json.loads(js.read_text()), ET.parse(ju).getroot()


def _statuses(data: dict) -> dict:
    return {l["name"]: l["status"] for l in data["levels"]}


def _junit_failures(root: ET.Element) -> dict[str, str]:
    return {c.get("name"): c.find("failure").get("message")
            for c in root.iter("testcase") if c.find("failure") is not None}


def test_tail_source_without_contact_is_rejected(reference_gds):
    gds = lab1_rejects.without_tail_source_contact(reference_gds, OUT / "no_tail_cont.gds")
    status, data, junit = _cli(gds, "no_tail_cont")
    assert status == 1 and data["passed"] is False
    assert _statuses(data) == {"template": "pass", "drc": "pass", "lvs": "fail",
                               **{n: "not run" for n in LATE}}
    failures = _junit_failures(junit)
    assert set(failures) == {"lvs", *LATE}
    assert all(failures[n].startswith("not run: needs") for n in LATE)
    lvs = next(l for l in data["levels"] if l["name"] == "lvs")
    assert lvs["evidence"]["unmatched_devices"], lvs   # the tail no longer matches


def test_vbp_track_on_a_rail_is_rejected_and_named(reference_gds):
    gds = lab1_rejects.vbp_track_on_rail(reference_gds, OUT / "vbp_on_rail.gds")
    status, data, junit = _cli(gds, "vbp_on_rail")
    assert status == 1 and data["passed"] is False
    st = _statuses(data)
    assert st["template"] == "fail" and st["lvs"] == "fail"
    assert st["drc"] == "fail"          # the moved track overlaps the via pad's Metal2 edge
    assert all(st[n] == "not run" for n in LATE)
    tmpl = next(l for l in data["levels"] if l["name"] == "template")
    assert "VBP track missing" in tmpl["detail"] and "Metal2 on VDD rail" in tmpl["detail"]
    assert "VBP" in _junit_failures(junit)["template"]


def test_damaged_inputs_really_are_damaged(reference_gds):
    """The two builders change the layout (and only where they say)."""
    import klayout.db as db
    lay, cell = lab1_rejects._read(reference_gds)
    assert lab1_rejects.tail_source_contacts(lay, cell).count() >= 1
    bad = lab1_rejects.without_tail_source_contact(reference_gds, OUT / "check_tail.gds")
    lay2, cell2 = lab1_rejects._read(bad)
    assert lab1_rejects.tail_source_contacts(lay2, cell2).is_empty()
    cont = lambda l, c: db.Region(c.shapes(l.layer(*lab1_rejects.kit.layer("Cont"))))
    removed = cont(lay, cell) - cont(lay2, cell2)
    assert (removed ^ lab1_rejects.tail_source_contacts(lay, cell)).is_empty()


# --- the delay level's design limit ------------------------------------------------------

@pytest.fixture(scope="module")
def reference_pex(reference_gds):
    from mcml.harness.pex import extract
    return extract(reference_gds, CELL, OUT / "reference" / "pex")


def test_reference_meets_its_delay_spec_with_margin(lab):
    rows = reference_rows(lab, None, _quiet)
    ok, detail, problems = judge_delay(lab.datasheet, [dict(r) for r in rows], rows)
    assert ok, problems
    limits = lab.datasheet["targets"]["max_tpd"]
    assert set(limits) == set(lab.datasheet["conditions"]["corners"])


def test_delay_spec_binds_on_its_own(lab):
    """A cell just over the limit fails max_tpd even when within the reference ratio."""
    rows = reference_rows(lab, None, _quiet)
    limits = lab.datasheet["targets"]["max_tpd"]
    over = [dict(r, tpd=limits[r["corner"]] * 1.01) for r in rows]
    ref_like = [dict(r, tpd=limits[r["corner"]]) for r in rows]   # ratio 1.01: within tolerance
    ok, _, problems = judge_delay(lab.datasheet, over, ref_like)
    assert not ok and all("exceeds the spec" in p for p in problems)
    ds = dict(lab.datasheet, targets={k: v for k, v in lab.datasheet["targets"].items()
                                      if k != "max_tpd"})
    ok, detail, _ = judge_delay(ds, [dict(r) for r in rows], rows)
    assert not ok and "no max_tpd" in detail


def test_slowed_cell_fails_the_delay_level(lab, reference_pex):
    slow = lab1_rejects.slowed_netlist(reference_pex.netlist, OUT / "slowed" / "slowed.spice", CELL)
    swing, delay = check_performance(lab, slow, OUT / "slowed" / "perf", None, _quiet)
    assert delay.status == "fail", delay.detail
    assert any("exceeds the spec" in p for p in delay.evidence["problems"])
    assert any("x the reference" in p for p in delay.evidence["problems"])


# --- the lab 1 report's reading of the kit's Liberty --------------------------------------

def test_kit_liberty_lookup_agrees_with_the_views_reader():
    from mcml import kit
    from mcml.reports import lab1 as rep
    from mcml.views.liberty import read_table
    lib = rep.KIT_LIBERTY[("typical", 27)]
    text = kit.stdcell("lib", lib).read_text()
    i1, i2, values = read_table(text, rep.KIT_CELL, "X", "A", "cell_rise")
    body = rep._group(rep._group(rep._group(text, f"cell ({rep.KIT_CELL})"), "pin (X)"), "timing ()")
    table = rep._table(body, "cell_rise")
    assert table([i1[2], i2[3]])[0] == pytest.approx(values[2][3])
    mid = [(i1[2] + i1[3]) / 2, (i2[3] + i2[4]) / 2]     # bilinear: mean of the four corners
    corners = [values[a][b] for a in (2, 3) for b in (3, 4)]
    assert table(mid)[0] == pytest.approx(sum(corners) / 4)
    k = rep.kit_buffer(lib, i2[1])
    assert k["slew_ns"] >= i1[0] and k["tpd_ns"] > 0 and k["e_internal_pj"] > 0
    f_star, e = rep.crossover_hz(k["leakage_pw"] * 1e-12 + 1e-6, k, i2[1] * 1e-12)
    assert f_star * e == pytest.approx(1e-6)     # at f*, dynamic power = the MCML surplus
