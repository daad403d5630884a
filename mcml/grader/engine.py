"""The grading engine. It reads a cell's datasheet and scores a layout level by level; the
datasheet's kind picks the levels (LEVELS_BY_KIND). A combinational cell gets:

  template   rails, taps, wells, bias tracks and pins where the template puts them
  drc        the kit's deck (run_drc.py, extra rules on, no density)
  lvs        the kit's deck against the lab's hand-written CDL
  extraction Magic R+C extraction to a netlist ngspice runs
  function   extracted netlist vs the cell's Verilog model on every input vector
  swing      single-ended swing at every datasheet condition vs target and tolerance
  delay      fan-out-of-one delay of every input-to-output arc at every condition vs the
             datasheet max_tpd and the reference's
A sequential cell (latch, flip-flop) gets the same first four, then function, swing and
timing from the clocked benches (mcml/grader/sequential.py). A converter (MCML in, CMOS
out) gets the first four, then function, full swing, duty cycle, delay and the kit
flip-flop's capture from one bench a condition (mcml/grader/converter.py).

An oscillator (a ring DCO) gets the first four, then oscillation, monotonic code-to-
frequency, tuning range, swing and start-up from rest, judged on one sweep of every code
at every condition (mcml/grader/oscillator.py).

A level that cannot run because one it needs failed is 'not run' and never passes.
"""
from __future__ import annotations

import json
import shutil
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import labs
from ..harness.common import BUILD
from .inputs import InputError, read_submission
from .shared import unique_dir

PASS, FAIL, NOT_RUN = "pass", "fail", "not run"
LEVELS = ("template", "drc", "lvs", "extraction", "function", "swing", "delay")
# sequential: function from a clocked sequence, swing, clock-to-Q/setup/hold (sequential.py)
SEQUENTIAL_LEVELS = ("template", "drc", "lvs", "extraction", "function", "swing", "timing")
# converter: function, full swing, duty cycle, delay, flip-flop capture (converter.py)
CONVERTER_LEVELS = ("template", "drc", "lvs", "extraction", "function", "swing", "duty",
                    "delay", "capture")
# oscillator: the ring at every code and condition, one run each, judged five ways
# (mcml/grader/oscillator.py); start-up from rest in runs of its own
OSCILLATOR_LEVELS = ("template", "drc", "lvs", "extraction", "oscillation", "monotonic",
                     "range", "swing", "startup")
# Kind still to come (bias) adds its own tuple here.
LEVELS_BY_KIND = {"combinational": LEVELS, "sequential": SEQUENTIAL_LEVELS,
                  "converter": CONVERTER_LEVELS, "oscillator": OSCILLATOR_LEVELS}
NEEDS = {"extraction": ("lvs",), "function": ("extraction",),
         "swing": ("extraction",), "delay": ("extraction",), "timing": ("extraction",),
         "duty": ("extraction",), "capture": ("extraction",), "oscillation": ("extraction",),
         "monotonic": ("extraction",), "range": ("extraction",), "startup": ("extraction",)}


@dataclass
class LevelResult:
    name: str
    status: str
    detail: str = ""
    evidence: dict = field(default_factory=dict)


@dataclass
class Verdict:
    lab: str
    cell: str
    gds: str
    levels: list[LevelResult] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def passed(self) -> bool:
        return bool(self.levels) and all(l.status == PASS for l in self.levels)

    def level(self, name: str) -> LevelResult:
        return next(l for l in self.levels if l.name == name)

    def statuses(self) -> dict[str, str]:
        return {l.name: l.status for l in self.levels}

    def table(self) -> str:
        width = max(len(l.name) for l in self.levels)
        lines = [f"{self.lab}: {self.cell} ({self.gds})",
                 f"  {'level'.ljust(width)}  verdict  detail"]
        for l in self.levels:
            lines.append(f"  {l.name.ljust(width)}  {l.status.upper().ljust(7)}  {l.detail}")
        overall = "PASS" if self.passed else "FAIL"
        lines.append(f"  {'overall'.ljust(width)}  {overall}     {self.seconds:.0f} s")
        return "\n".join(lines)

    def write_json(self, path: Path) -> None:
        data = asdict(self) | {"passed": self.passed}
        path.write_text(json.dumps(data, indent=2, default=str) + "\n")

    def write_junit(self, path: Path) -> None:
        suite = ET.Element("testsuite", name=f"grade.{self.lab}", tests=str(len(self.levels)),
                           failures=str(sum(l.status == FAIL for l in self.levels)),
                           skipped=str(sum(l.status == NOT_RUN for l in self.levels)),
                           time=f"{self.seconds:.1f}")
        for l in self.levels:
            case = ET.SubElement(suite, "testcase", classname=f"{self.lab}.{self.cell}", name=l.name)
            if l.status == FAIL:
                ET.SubElement(case, "failure", message=l.detail[:500]).text = json.dumps(
                    l.evidence, default=str)[:20000]
            elif l.status == NOT_RUN:
                # Reported as a failure, not a skip: a level that could not run has not passed.
                ET.SubElement(case, "failure", message=f"not run: {l.detail}")
        ET.ElementTree(suite).write(path, encoding="unicode", xml_declaration=True)


def _progress(msg: str) -> None:
    print(f"[grade] {msg}", file=sys.stderr, flush=True)


def build_reference_gds(lab: labs.Lab, out_dir: Path | None = None) -> Path:
    """Rebuild the lab's reference instance from its PCell source: build/gds/<cell>.gds."""
    from ..cells import build_cell, entry
    return build_cell(entry(lab.cell), out_dir)


class Grader:
    def __init__(self, lab: labs.Lab, gds: Path, workdir: Path, jobs: int | None = None,
                 progress=_progress, is_reference: bool = False):
        self.is_reference = is_reference
        self.lab, self.gds, self.workdir = lab, Path(gds), Path(workdir)
        self.jobs, self.progress = jobs, progress
        self.ds = lab.datasheet
        self.cell = lab.cell
        self.results: dict[str, LevelResult] = {}
        self.netlist: Path | None = None
        if lab.kind not in LEVELS_BY_KIND:
            raise labs.LabError(f"{self.cell}: the grader has no levels for kind {lab.kind!r} yet "
                                f"(it grades {', '.join(LEVELS_BY_KIND)})")
        self.levels = LEVELS_BY_KIND[lab.kind]

    # -- levels ---------------------------------------------------------------
    def level_template(self) -> LevelResult:
        from ..template_check import check_template
        violations = check_template(self.gds, self.cell)
        if violations:
            return LevelResult("template", FAIL, "; ".join(violations[:4]),
                               {"violations": violations})
        return LevelResult("template", PASS, "rails, taps, wells, bias tracks, pins in place")

    def level_drc(self) -> LevelResult:
        from ..harness.drc import run_drc
        res = run_drc(self.gds, self.cell, self.workdir / "drc")
        status = PASS if res.clean else FAIL
        detail = "clean" if res.clean else f"{res.total} markers: {res.summary()}"
        return LevelResult("drc", status, detail, {"counts": res.counts, "report": str(res.report)})

    def level_lvs(self) -> LevelResult:
        from ..harness.lvs import run_lvs
        res = run_lvs(self.gds, self.lab.cdl, self.cell, self.workdir / "lvs")
        ev = {"unmatched_nets": res.unmatched_nets, "unmatched_devices": res.unmatched_devices,
              "unmatched_pins": res.unmatched_pins, "report": str(res.report)}
        if res.match:
            return LevelResult("lvs", PASS, f"matches {self.lab.cdl.name}", ev)
        return LevelResult("lvs", FAIL, res.summary(), ev)

    def level_extraction(self) -> LevelResult:
        from ..harness.pex import extract
        res = extract(self.gds, self.cell, self.workdir / "pex")
        self.netlist = res.netlist
        missing = sorted(set(self._pins()) - set(res.ports))
        if missing:
            return LevelResult("extraction", FAIL, f"ports missing after extraction: {missing}",
                               {"ports": res.ports})
        return LevelResult("extraction", PASS, f"{res.devices} devices, R and C",
                           {"netlist": str(res.netlist), "ports": res.ports})

    def level_function(self) -> LevelResult:
        from .function import check_function
        ok, detail, evidence = check_function(self.lab, self.netlist, self.workdir / "function",
                                              self.jobs, self.progress)
        return LevelResult("function", PASS if ok else FAIL, detail, evidence)

    # -- sequential levels: function and swing share one clocked run ---------------
    def _sequence(self) -> dict:
        from .sequential import run_sequence
        if not hasattr(self, "_seq_run"):
            self._seq_run = run_sequence(self.lab, self.netlist, self.workdir / "sequence",
                                         self.jobs, self.progress)
        return self._seq_run

    def level_seq_function(self) -> LevelResult:
        from .sequential import judge_function
        ok, detail, problems = judge_function(self._sequence())
        return LevelResult("function", PASS if ok else FAIL, detail,
                           {"problems": problems, "expected": self._sequence()["expected"]})

    def level_seq_swing(self) -> LevelResult:
        from .sequential import judge_swing
        ok, detail, rows = judge_swing(self.ds, self._sequence())
        return LevelResult("swing", PASS if ok else FAIL, detail,
                           {"swings": rows, "phase": self._sequence().get("phase"),
                            "i_ss": [(r["corner"], r["temp"], r["i_ss"])
                                     for r in self._sequence()["rows"]]})

    def level_timing(self) -> LevelResult:
        from .sequential import judge_timing, measure_timing
        rows = measure_timing(self.lab, self.netlist, self.workdir / "timing", self.jobs,
                              self.progress)
        ok, detail, problems = judge_timing(self.ds, rows)
        return LevelResult("timing", PASS if ok else FAIL, detail,
                           {"rows": rows, "problems": problems,
                            "limits": self.ds["targets"].get("timing")})

    # -- converter levels: one bench run a condition, judged five ways -------------
    def level_converter(self, name: str) -> LevelResult:
        from . import converter
        if not hasattr(self, "_conv_run"):
            self._conv_run = converter.run(self.lab, self.netlist, self.workdir / "converter",
                                           self.jobs, self.progress)
        judge = getattr(converter, f"judge_{name}")
        args = (self._conv_run,) if name in ("function", "capture") else (self.ds, self._conv_run)
        ok, detail, problems = judge(*args)
        return LevelResult(name, PASS if ok else FAIL, detail,
                           {"problems": problems, "rows": self._conv_run["rows"]})

    # -- oscillator levels: one sweep (every code, every condition), judged five ways -----
    def level_oscillator(self, name: str) -> LevelResult:
        from . import oscillator
        if not hasattr(self, "_osc_run"):
            net = oscillator.sweep_netlist(self.gds, self.cell, self.workdir / "ring")
            self._osc_run = oscillator.sweep(self.ds, net, self.workdir / "ring", self.jobs)
        ok, detail, problems = oscillator.judge(name, self.ds, self._osc_run)
        return LevelResult(name, PASS if ok else FAIL, detail,
                           {"problems": problems, "rows": self._osc_run["rows"],
                            "startup": self._osc_run["startup"]})

    def level_swing_delay(self) -> tuple[LevelResult, LevelResult]:
        from .performance import check_performance
        return check_performance(self.lab, self.netlist, self.workdir / "perf",
                                 self.jobs, self.progress, self.is_reference)

    # -- driver ---------------------------------------------------------------
    def _pins(self) -> list[str]:
        pins = self.ds["pins"]
        return [p for group in pins.values() for p in group]

    def _blocked(self, name: str) -> str | None:
        for need in NEEDS.get(name, ()):
            if self.results[need].status != PASS:
                return f"needs {need}, which did not pass"
        return None

    def run(self) -> Verdict:
        start = time.time()
        for name in self.levels:
            if name in self.results:
                continue
            blocked = self._blocked(name)
            if blocked:
                self.results[name] = LevelResult(name, NOT_RUN, blocked)
                if name == "swing" and "delay" in self.levels and self.lab.kind != "oscillator":
                    self.results["delay"] = LevelResult("delay", NOT_RUN, blocked)
                continue
            self.progress(f"{self.cell}: {name} ...")
            t0 = time.time()
            try:
                if self.lab.kind == "oscillator" and name in OSCILLATOR_LEVELS[4:]:
                    self.results[name] = self.level_oscillator(name)
                elif self.lab.kind == "converter" and name in CONVERTER_LEVELS[4:]:
                    self.results[name] = self.level_converter(name)
                elif self.lab.kind == "sequential" and name in ("function", "swing"):
                    self.results[name] = getattr(self, f"level_seq_{name}")()
                elif name in ("swing", "delay"):
                    self.results["swing"], self.results["delay"] = self.level_swing_delay()
                else:
                    self.results[name] = getattr(self, f"level_{name}")()
            except Exception as err:  # a tool that broke is a failed level, with its reason
                self.results[name] = LevelResult(name, FAIL, f"could not run: {err}".splitlines()[0],
                                                 {"error": repr(err)})
            self.progress(f"{self.cell}: {name} {self.results[name].status} "
                          f"({time.time() - t0:.1f} s)")
        verdict = Verdict(self.lab.name, self.cell, str(self.gds),
                          [self.results[n] for n in self.levels], time.time() - start)
        return verdict


def grade(lab_name: str, gds: Path | None = None, workdir: Path | None = None,
          jobs: int | None = None, progress=_progress, cell: str | None = None) -> Verdict:
    """Grade a layout (the lab's reference, rebuilt from its PCell, when gds is None).

    Each call works in a folder of its own (workdir, or a new unique folder under
    build/grade/<lab>/runs/) on its own copy of the layout, so grades of the same lab
    at once, in one process or many, never see each other's files."""
    lab = labs.load_lab(lab_name)
    if cell is not None:           # one of the lab's several references
        if cell not in lab.cells:
            raise labs.LabError(f"{lab_name} has no cell {cell!r} (cells: {', '.join(lab.cells)})")
        lab = labs.Lab(lab.name, lab.folder, [cell])
    is_reference = gds is None
    if workdir is None:
        stem = lab.cell if is_reference else Path(gds).stem
        workdir = unique_dir(BUILD / "grade" / lab_name / "runs", stem)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if is_reference:
        gds = build_reference_gds(lab, workdir / "reference")
    read_submission(Path(gds), lab.cell)
    # The tools read a private copy: a file replaced or rewritten while it is graded
    # cannot mix two layouts in one verdict.
    copy = workdir / "submission" / f"{lab.cell}.gds"
    copy.parent.mkdir(exist_ok=True)
    shutil.copyfile(gds, copy)
    verdict = Grader(lab, copy, workdir, jobs, progress, is_reference).run()
    verdict.gds = str(gds)
    _name_timeouts(verdict)
    verdict.write_json(workdir / "verdict.json")
    verdict.write_junit(workdir / "verdict.junit.xml")
    return verdict


def _name_timeouts(verdict: Verdict) -> None:
    """A level failed by a tool past its limit (mcml/limits.py) says so first."""
    for l in verdict.levels:
        if l.status == FAIL and "timed out after" in l.detail + json.dumps(l.evidence, default=str):
            l.detail = f"timed out at {l.name}: {l.detail}"


def grade_all(names: list[str] | None = None) -> int:
    """Grade every lab's reference (or the named labs / cells) and print one table."""
    verdicts = []
    for name in names or labs.lab_names():
        try:
            lab = labs.load_lab(name)
            drafts = labs.draft_references(lab)
            if drafts and not names:
                # a lab whose reference is still a draft is graded by name, not as released
                print(f"{name}: not graded with the released labs: reference(s) "
                      f"{', '.join(drafts)} still draft (mcml-grade {name})", file=sys.stderr)
                continue
            for cell in (lab.cells if len(lab.cells) > 1 else [None]):   # every reference
                verdicts.append(grade(name, cell=cell))
        except (InputError, labs.LabError) as err:
            print(f"{name}: {err}", file=sys.stderr)
            return 2
    for v in verdicts:
        print(v.table())
    print()
    columns = [n for n in dict.fromkeys(l for k in LEVELS_BY_KIND.values() for l in k)]
    print("| lab | cell | " + " | ".join(columns) + " | overall |")
    print("|---|---|" + "---|" * (len(columns) + 1))
    for v in verdicts:
        print(f"| {v.lab} | {v.cell} | " + " | ".join(v.statuses().get(n, "-") for n in columns)
              + f" | {'PASS' if v.passed else 'FAIL'} |")
    return 0 if verdicts and all(v.passed for v in verdicts) else 1
