"""Class-run throughput: a class of 30 (15 of lab 1, 15 of lab 2: references, skeletons,
damaged references, broken files; tests/cases/class_submissions.py) graded with
`mcml-grade LAB FOLDER --jobs N --force`, pinned to the given cores with taskset.

    python benchmarks/grading.py --cores 0,1 [--cores 0,1,2] [--report reports/grading.md]

Prints and writes the measured table: submissions per minute and where the time goes by
level. A benchmark, not a test: it asserts nothing about speed. The reference yardstick of
each lab is measured before the clock starts (a class is graded after `make grade`)."""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from cases import class_submissions  # noqa: E402
from mcml import labs  # noqa: E402
from mcml.grader.engine import LEVELS  # noqa: E402
from mcml.grader.performance import reference_rows  # noqa: E402
from mcml.harness.common import BUILD  # noqa: E402

BENCH = BUILD / "bench" / "grading"
LABS = ("lab1", "lab2")
# Set from the first measurement (reports/grading.md): a class of 30 on 2 cores.
TARGET_PER_MINUTE_ON_2_CORES = 3.0
# swing and delay come from one set of simulations, timed together under "swing"
TIMED = [n for n in LEVELS if n != "delay"]
TIMED[TIMED.index("swing")] = "swing+delay"
_LEVEL_TIME = re.compile(r"^\[grade\] \S+: (\w+) (?:pass|fail) \(([\d.]+) s\)$", re.M)


def run_class(lab: str, cores: str, jobs: int) -> dict:
    out = BENCH / f"out-{cores.replace(',', '_')}" / lab
    cmd = ["taskset", "-c", cores, sys.executable, "-m", "mcml.grader.cli", lab,
           str(BENCH / "class" / lab), "--out", str(out), "--jobs", str(jobs), "--force"]
    t0 = time.monotonic()
    subprocess.run(cmd, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    wall = time.monotonic() - t0
    levels, outcomes = defaultdict(float), defaultdict(int)
    for row_file in out.glob("*/row.json"):
        row = json.loads(row_file.read_text())
        outcomes["pass" if row["passed"] else {"verdict": "fail"}.get(row["outcome"], row["outcome"])] += 1
        for name, seconds in _LEVEL_TIME.findall((row_file.parent / "grade.log").read_text()):
            levels[name] += float(seconds)
    return {"lab": lab, "wall": wall, "count": sum(outcomes.values()),
            "levels": dict(levels), "outcomes": dict(outcomes)}


def load() -> str:
    return " ".join(Path("/proc/loadavg").read_text().split()[:3])


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", action="append", required=True,
                        help="taskset core list, e.g. 0,1 (repeat for several runs)")
    parser.add_argument("--report", type=Path, help="write the measured tables here (markdown)")
    args = parser.parse_args()
    for lab in LABS:
        class_submissions.benchmark_class(BENCH / "class" / lab, lab)
        reference_rows(labs.load_lab(lab), 3, lambda m: None)
    results = []
    for cores in args.cores:
        jobs = len(cores.split(","))
        before = load()
        runs = [run_class(lab, cores, jobs) for lab in LABS]
        results.append((cores, jobs, before, load(), runs))
        n, wall = sum(r["count"] for r in runs), sum(r["wall"] for r in runs)
        rate = 60 * n / wall
        print(f"cores {cores}: {n} submissions in {wall:.0f} s = {rate:.2f} per minute", flush=True)
        if jobs == 2:
            met = "met" if rate >= TARGET_PER_MINUTE_ON_2_CORES else "MISSED"
            print(f"target {TARGET_PER_MINUTE_ON_2_CORES} per minute on 2 cores: {met}")
    text = table(results)
    print(text)
    if args.report:
        args.report.write_text(args.report.read_text().split(MARK)[0] + MARK + "\n" + text)
    return 0


MARK = "<!-- measured by benchmarks/grading.py below -->"


def table(results) -> str:
    lines = ["| cores (taskset) | --jobs | submissions | wall s | submissions/min | "
             "load avg before / after |", "|---|---|---|---|---|---|"]
    for cores, jobs, before, after, runs in results:
        n, wall = sum(r["count"] for r in runs), sum(r["wall"] for r in runs)
        lines.append(f"| {cores} | {jobs} | {n} | {wall:.0f} | {60 * n / wall:.2f} | "
                     f"{before} / {after} |")
    lines += ["", "Where the time goes (seconds summed over the class, by level; the "
              "wall time is shorter by the parallelism):", "",
              "| cores | lab | wall s | " + " | ".join(TIMED) + " | outcomes |",
              "|---|---|---|" + "---|" * len(TIMED) + "---|"]
    for cores, _, _, _, runs in results:
        for r in runs:
            outcomes = ", ".join(f"{k} {v}" for k, v in sorted(r["outcomes"].items()))
            lines.append(f"| {cores} | {r['lab']} | {r['wall']:.0f} | "
                         + " | ".join(f"{r['levels'].get(n.split('+')[0], 0):.0f}" for n in TIMED)
                         + f" | {outcomes} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
