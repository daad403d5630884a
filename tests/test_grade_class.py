"""Grading many submissions at once: each is judged on its own files, a class run writes
one table with a row per submission, broken or hanging submissions get a clear reason
without touching the others, and a rerun reuses verdicts of unchanged submissions."""
import csv
import json
import os
import subprocess
import sys
import uuid
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cases import class_submissions
from conftest import BUILD_TESTS, ROOT
from mcml.grader import engine

OUT = BUILD_TESTS / "grade_class"
LATE = ("extraction", "function", "swing", "delay")


def _quiet(msg):
    pass


def _tools_left(tag: str) -> list[int]:
    """Processes still running that a run started with MCML_TEST_TAG=tag (inherited)."""
    mark, left = f"MCML_TEST_TAG={tag}".encode(), []
    for entry in Path("/proc").iterdir():
        try:
            if entry.name.isdigit() and mark in (entry / "environ").read_bytes().split(b"\0"):
                left.append(int(entry.name))
        except OSError:
            continue
    return left


def _class_run(folder: Path, out: Path, *extra: str, limits: str = "") -> tuple[dict, str]:
    """mcml-grade lab1 FOLDER --out OUT as a user runs it; returns rows by submission id."""
    tag = uuid.uuid4().hex
    env = dict(os.environ, MCML_TEST_TAG=tag, MCML_LIMITS=limits)
    proc = subprocess.run([sys.executable, "-m", "mcml.grader.cli", "lab1", str(folder),
                           "--out", str(out), "--jobs", "3", *extra],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=1800)
    assert proc.returncode == 0, proc.stderr[-3000:]
    assert not _tools_left(tag), "a tool of the class run outlived it"
    with open(out / "class.csv") as f:
        rows = {r["submission"]: r for r in csv.DictReader(f)}
    return rows, proc.stdout


def _sid(rel: str) -> str:
    return rel.removesuffix(".gds").replace("/", "__")


def test_same_file_name_graded_at_once_keeps_each_verdict():
    """a/student.gds (good) and b/student.gds (the skeleton) graded at the same time in
    one process: each gets its own verdict, from its own folder."""
    good = class_submissions.good("lab1", OUT / "pair" / "a" / "student.gds")
    bad = class_submissions.skeleton("lab1", OUT / "pair" / "b" / "student.gds")
    with ThreadPoolExecutor(2) as pool:
        va, vb = pool.map(lambda g: engine.grade("lab1", g, jobs=1, progress=_quiet), (good, bad))
    assert va.passed, va.table()
    assert vb.statuses() == {"template": "pass", "drc": "pass", "lvs": "fail",
                             **{n: "not run" for n in LATE}}, vb.table()
    assert va.gds == str(good) and vb.gds == str(bad)
    lvs_a, lvs_b = va.level("lvs").evidence, vb.level("lvs").evidence
    assert not lvs_a["unmatched_devices"] and lvs_b["unmatched_devices"]
    work_a, work_b = (Path(l["report"]).parents[1] for l in (lvs_a, lvs_b))
    assert work_a != work_b
    # a submission that fails LVS starts no simulation
    assert not list(work_b.rglob(".spiceinit")) and list(work_a.rglob(".spiceinit"))


@pytest.fixture(scope="module")
def small_class():
    folder = OUT / "class"
    return folder, class_submissions.small_class(folder, "lab1")


def test_class_run_writes_one_row_per_submission(small_class):
    folder, expect = small_class
    out = OUT / "class_out"
    rows, stdout = _class_run(folder, out)
    assert set(rows) == {_sid(k) for k in expect}
    for rel, want in expect.items():
        row = rows[_sid(rel)]
        assert (out / row["submission"] / "verdict.json").is_file()
        assert (out / row["submission"] / "verdict.junit.xml").is_file()
        if want == "PASS":
            assert row["overall"] == "PASS" and not row["reason"], row
            continue
        assert row["overall"] == "FAIL", row
        level, words = want
        if level == "refused":
            assert row["reason"].startswith("input refused:") and words in row["reason"], row
            assert all(row[n] == "not run" for n in engine.LEVELS), row
        else:
            assert row["reason"].startswith(f"{level}:") and words in row["reason"], row
            assert row[level] == "fail"
    assert stdout.count("] ") >= len(expect)             # a progress line per submission
    md = (out / "class.md").read_text()
    assert all(f"| {_sid(k)} |" in md for k in expect)
    junit = (out / "a__student" / "verdict.junit.xml").read_text()
    assert "<failure" not in junit

    # Rerun: nothing changed, nothing graded again.
    rerun, stdout = _class_run(folder, out)
    assert stdout.count("unchanged, last verdict kept") == len(expect)
    assert {k: r["overall"] for k, r in rerun.items()} == {k: r["overall"] for k, r in rows.items()}
    # One file changed: only that one is graded again.
    notes = folder / "broken" / "notes.gds"
    notes.write_bytes((folder / "b" / "student.gds").read_bytes()[:100])
    rerun, stdout = _class_run(folder, out)
    assert stdout.count("unchanged, last verdict kept") == len(expect) - 1
    assert "malformed GDS" in rerun["broken__notes"]["reason"]


def test_force_grades_unchanged_submissions_again(small_class):
    folder, _ = small_class
    out = OUT / "force_out"
    _class_run(folder / "broken", out)
    _, stdout = _class_run(folder / "broken", out, "--force")
    assert "unchanged" not in stdout


def test_tool_past_its_limit_is_named_and_ended(small_class):
    folder, _ = small_class
    rows, _ = _class_run(folder / "b", OUT / "drc_limit", limits="drc=3")
    row = rows["student"]
    assert row["reason"].startswith("drc: timed out at drc"), row
    assert "processes were ended" in row["reason"] and row["drc"] == "fail"


def test_submission_past_its_limit_is_named_and_ended(small_class):
    folder, _ = small_class
    rows, _ = _class_run(folder / "b", OUT / "submission_limit", limits="submission=8")
    row = rows["student"]
    assert row["reason"].startswith("timed out at drc: the submission ran past 8 s"), row
    assert row["template"] == "pass" and row["drc"] == "fail" and row["lvs"] == "not run"
    data = json.loads((OUT / "submission_limit" / "student" / "verdict.json").read_text())
    assert data["passed"] is False


def test_memory_bound_holds_the_tools_too(small_class):
    """Under a 300 MB address space KLayout's DRC cannot even start: the level fails
    with its reason instead of the machine running out of memory."""
    folder, _ = small_class
    rows, _ = _class_run(folder / "b", OUT / "memory_limit", limits="memory=300000000")
    row = rows["student"]
    assert row["drc"] == "fail" and "could not run" in row["reason"], row


def test_class_table_has_the_levels_of_the_cells_kind(tmp_path):
    """A class run of a sequential cell lists its own levels (timing, not delay): the
    table's columns come from the datasheet's kind. A refused file is enough to show it."""
    folder = tmp_path / "class"
    folder.mkdir()
    (folder / "student.gds").write_text("not a GDS\n")
    out = tmp_path / "out"
    proc = subprocess.run([sys.executable, "-m", "mcml.grader.cli", "mcml_latch_pmos_1",
                           str(folder), "--out", str(out), "--jobs", "1"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, proc.stderr[-3000:]
    with open(out / "class.csv") as f:
        header = next(csv.reader(f))
    assert header[2:-3] == list(engine.SEQUENTIAL_LEVELS), header
    row = json.loads((out / "student" / "row.json").read_text())
    assert set(row["statuses"]) == set(engine.SEQUENTIAL_LEVELS), row
    assert row["outcome"] == "refused", row
