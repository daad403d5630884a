"""A class run: many submissions of one lab graded at once, each judged on its own.

Every submission is graded by `mcml-grade LAB file --jobs 1` in a process (and process
group) of its own, at most `jobs` at a time, under the limits of mcml/limits.py. A
submission that is refused, crashes its grader or runs out of time gets a row that says
so; the others are not touched. OUT holds class.md and class.csv (a row per submission)
beside OUT/<id>/verdict.json and verdict.junit.xml. A rerun reuses the verdict of a
submission whose file and lab (lab.fingerprint(), which covers the grader's code) are
unchanged, unless force is set.
"""
from __future__ import annotations

import csv
import hashlib
import io
import json
import os
import re
import resource
import signal
import subprocess
import sys
import threading
import time
import uuid
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import labs, limits
from .engine import FAIL, LEVELS_BY_KIND, NOT_RUN, PASS, LevelResult, Verdict
from .shared import write_atomic

ROOT = Path(__file__).resolve().parents[2]
# The engine's progress lines: "[grade] <cell>: <level> ..." and "... <level> <status> (<t> s)"
_STARTED = re.compile(r"^\[grade\] \S+: (\w+) \.\.\.$")
_FINISHED = re.compile(r"^\[grade\] \S+: (\w+) (pass|fail|not run) \(")


@dataclass
class Submission:
    id: str          # unique in the class: the path below the class folder, "/" -> "__"
    path: Path


@dataclass
class Row:
    id: str
    file: str
    key: str                                   # what a rerun compares
    outcome: str                               # verdict | refused | timeout | crashed
    statuses: dict[str, str] = field(default_factory=dict)
    passed: bool = False
    reason: str = ""                           # first failed level and its detail
    seconds: float = 0.0
    reused: bool = False


def collect(paths: list[Path]) -> list[Submission]:
    """Files and folders (searched for *.gds) to submissions with unique ids: the path
    below the folder given, or below the files' common folder, so a/student.gds and
    b/student.gds stay two students."""
    found: list[tuple[Path, Path]] = []        # (root, file)
    loose = [p for p in paths if not p.is_dir()]
    base = Path(os.path.commonpath([p.resolve().parent for p in loose])) if loose else None
    for p in paths:
        if p.is_dir():
            found += [(p.resolve(), f.resolve()) for f in sorted(p.rglob("*"))
                      if f.is_file() and f.suffix.lower() == ".gds"]
        else:
            found.append((base, p.resolve()))
    subs, seen = [], set()
    for root, f in found:
        name = str(f.relative_to(root).with_suffix("")).replace(os.sep, "__")
        sid, n = name, 1
        while sid in seen:
            n += 1
            sid = f"{name}~{n}"
        seen.add(sid)
        subs.append(Submission(sid, f))
    return subs


def submission_key(path: Path, lab: labs.Lab) -> str:
    h = hashlib.sha256(f"{lab.name}:{lab.fingerprint()}:".encode())
    try:
        h.update(path.read_bytes())
    except OSError as err:
        h.update(f"unreadable: {err}".encode())
    return h.hexdigest()


def _limit_memory() -> None:
    """In the child before exec: bound its address space (mcml/limits.py)."""
    mem = limits.memory_bytes()
    resource.setrlimit(resource.RLIMIT_AS, (mem, mem))


def end_marked(token: str) -> int:
    """SIGKILL every process whose environment carries MCML_SUBMISSION_RUN=token: the
    grader of one submission and all it started, even tools in process groups of their
    own or left behind by a grader that died. Returns how many were ended."""
    mark = f"MCML_SUBMISSION_RUN={token}".encode()
    ended = 0
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit() or int(entry.name) == os.getpid():
            continue
        try:
            if mark in (entry / "environ").read_bytes().split(b"\0"):
                os.kill(int(entry.name), signal.SIGKILL)
                ended += 1
        except (OSError, ProcessLookupError):
            continue        # gone already, or not ours to read
    return ended


def _levels_from_log(log: str) -> tuple[dict[str, str], str | None]:
    """Levels finished so far and the level running last, from the engine's progress."""
    done, current = {}, None
    for line in log.splitlines():
        if m := _FINISHED.match(line):
            done[m.group(1)] = m.group(2)
            current = None
        elif m := _STARTED.match(line):
            current = m.group(1)
    return done, current


def _blank_verdict(lab: labs.Lab, sub: Submission, detail: str,
                   done: dict[str, str] | None = None, failed_at: str | None = None) -> Verdict:
    """A verdict for a submission the grader could not finish: levels it finished keep
    their status, the level it stopped in fails, the rest did not run."""
    done = done or {}
    levels = []
    for name in LEVELS_BY_KIND[lab.kind]:
        if name in done:
            levels.append(LevelResult(name, done[name], "(see grade.log)"))
        elif name == failed_at:
            levels.append(LevelResult(name, FAIL, detail))
        else:
            levels.append(LevelResult(name, NOT_RUN, detail))
    return Verdict(lab.name, lab.cell, str(sub.path), levels)


def _reason(verdict_levels: list[dict]) -> str:
    for wanted in (FAIL, NOT_RUN):
        for l in verdict_levels:
            if l["status"] == wanted:
                return f"{l['name']}: {l['detail']}"
    return ""


def grade_one(lab: labs.Lab, sub: Submission, out: Path, force: bool) -> Row:
    folder = out / sub.id
    folder.mkdir(parents=True, exist_ok=True)
    key = submission_key(sub.path, lab)
    row_file, vjson, vjunit = folder / "row.json", folder / "verdict.json", folder / "verdict.junit.xml"
    if not force and row_file.is_file() and vjson.is_file():
        old = Row(**json.loads(row_file.read_text()))
        # A crash is the grader's fault, not the student's: it is always graded again.
        if old.key == key and old.outcome != "crashed":
            old.reused = True
            return old
    for f in (row_file, vjson, vjunit):
        f.unlink(missing_ok=True)
    log = folder / "grade.log"
    cmd = [sys.executable, "-m", "mcml.grader.cli", lab.name, str(sub.path),
           "--json", str(vjson), "--junit", str(vjunit), "--jobs", "1"]
    token = uuid.uuid4().hex
    # One thread per ngspice, and idle OpenMP threads that sleep (the Makefile's finding).
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive",
               MCML_SUBMISSION_RUN=token)
    t0 = time.monotonic()
    with open(log, "w") as err:
        proc = subprocess.Popen(cmd, cwd=ROOT, env=env, stdout=subprocess.DEVNULL, stderr=err,
                                start_new_session=True, preexec_fn=_limit_memory)
        try:
            status = proc.wait(timeout=limits.submission_seconds())
        except subprocess.TimeoutExpired:
            status = None
        finally:
            # Whatever happened, nothing this submission started outlives it.
            end_marked(token)
            proc.wait()
    seconds = time.monotonic() - t0
    text = log.read_text(errors="replace")
    last = next((l for l in reversed(text.splitlines()) if l.strip()), "no message")
    if status is None:
        done, current = _levels_from_log(text)
        where = current or "start"
        detail = (f"timed out at {where}: the submission ran past "
                  f"{limits.submission_seconds()} s (mcml/limits.py); its processes were ended")
        verdict, outcome = _blank_verdict(lab, sub, detail, done, current), "timeout"
    elif status in (0, 1) and vjson.is_file():
        verdict, outcome = None, "verdict"
    elif status == 2:
        detail = "input refused: " + last.removeprefix("mcml-grade: ").removeprefix(f"{sub.path}: ")
        verdict, outcome = _blank_verdict(lab, sub, detail), "refused"
    else:
        how = f"signal {-status}" if status < 0 else f"status {status}"
        detail = f"grader crashed ({how}): {last[:300]}"
        done, current = _levels_from_log(text)
        verdict, outcome = _blank_verdict(lab, sub, detail, done, current), "crashed"
    if verdict is not None:
        verdict.seconds = seconds
        verdict.write_json(vjson)
        verdict.write_junit(vjunit)
    data = json.loads(vjson.read_text())
    row = Row(sub.id, str(sub.path), key, outcome,
              {l["name"]: l["status"] for l in data["levels"]}, bool(data["passed"]),
              _reason(data["levels"]) if verdict is None else detail, round(seconds, 1))
    write_atomic(row_file, json.dumps(asdict(row), indent=1) + "\n")
    return row


def columns(lab: labs.Lab) -> list[str]:
    """The table's columns: the levels of the lab's kind (combinational, sequential, ...)."""
    return ["submission", "file", *LEVELS_BY_KIND[lab.kind], "overall", "seconds", "reason"]


def _cells(lab: labs.Lab, row: Row) -> list[str]:
    return [row.id, row.file, *(row.statuses.get(n, NOT_RUN) for n in LEVELS_BY_KIND[lab.kind]),
            PASS.upper() if row.passed else FAIL.upper(), f"{row.seconds:.0f}", row.reason]


def write_tables(lab: labs.Lab, rows: list[Row], out: Path, wall: float) -> None:
    buf = io.StringIO()
    writer = csv.writer(buf, lineterminator="\n")
    writer.writerow(columns(lab))
    for row in rows:
        writer.writerow(_cells(lab, row))
    write_atomic(out / "class.csv", buf.getvalue())
    passed = sum(r.passed for r in rows)
    graded = [r for r in rows if not r.reused]
    lines = [f"# {lab.name} class run: {len(rows)} submissions, {passed} pass, "
             f"{len(rows) - passed} fail", "",
             f"{len(graded)} graded in this run, {len(rows) - len(graded)} unchanged since "
             f"their last verdict; wall time {wall:.0f} s.", "",
             "| " + " | ".join(columns(lab)) + " |", "|" + "---|" * len(columns(lab))]
    for row in rows:
        lines.append("| " + " | ".join(c.replace("|", "/") for c in _cells(lab, row)) + " |")
    write_atomic(out / "class.md", "\n".join(lines) + "\n")


def run_class(lab_name: str, paths: list[Path], out: Path, jobs: int | None = None,
              force: bool = False, say=print) -> list[Row]:
    lab = labs.load_lab(lab_name)
    subs = collect(paths)
    if not subs:
        raise ValueError(f"no .gds files in {', '.join(map(str, paths))}")
    jobs = max(1, jobs or len(os.sched_getaffinity(0)))
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    rows: dict[str, Row] = {}
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=min(jobs, len(subs))) as pool:
        futures = {pool.submit(grade_one, lab, s, out, force): s for s in subs}
        for done, fut in enumerate(as_completed(futures), 1):
            sub = futures[fut]
            try:
                row = fut.result()
            except Exception as err:   # our own fault in the class run: say it, go on
                row = Row(sub.id, str(sub.path), "", "crashed", {n: NOT_RUN for n in LEVELS_BY_KIND[lab.kind]},
                          False, f"class run could not grade it: {err!r}"[:300])
            rows[sub.id] = row
            verdict = "PASS" if row.passed else f"FAIL  {row.reason}"
            note = "unchanged, last verdict kept" if row.reused else f"{row.seconds:.0f} s"
            with lock:
                say(f"[{done}/{len(subs)} {time.monotonic() - t0:6.0f}s] {sub.id}: "
                    f"{verdict[:160]} ({note})", flush=True)
    ordered = [rows[s.id] for s in subs]
    write_tables(lab, ordered, out, time.monotonic() - t0)
    return ordered
