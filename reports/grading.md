# Grading a class: throughput and bounds

A class is graded with one command (issue 13):

    mcml-grade lab1 submissions/ --out marks/lab1 --jobs N      # or: a.gds b.gds ...

Each submission is graded by its own `mcml-grade LAB file --jobs 1` process, at most N at a
time, in a work folder of its own (`build/grade/<lab>/runs/<stem>-<unique>/`) on a private
copy of its layout; the reference yardstick of the delay level is built once under a file
lock and replaced atomically. `marks/lab1/` gets `class.md` and `class.csv` (a row per
submission: the verdict of every level, the overall verdict, the reason of the first failed
level) beside `<id>/verdict.json`, `<id>/verdict.junit.xml` and `<id>/grade.log`. A rerun
keeps the verdict of a submission whose file and lab (including the grader's code) are
unchanged; `--force` grades all again.

## Bounds (all in `mcml/limits.py`)

- Every tool call has a time limit (DRC 300 s, LVS 180 s, extraction 120 s, one ngspice
  deck 600 s, yosys 60 s); past it the tool's whole process group is killed and the level
  fails with "timed out at <level>".
- A whole submission may take 1800 s; past it every process it started (found by a marker
  in their environment, so tools in their own process groups too) is killed and its row
  says "timed out at <level it was in>".
- A GDS over 10 MiB or with more than 100 000 shapes (counted through its hierarchy, arrays
  included, without flattening) is refused with one line before any tool runs.
- Each submission's grader runs with a 4 GiB address-space limit, so memory is bounded by
  `--jobs` x 4 GiB; a tool that needs more fails its level with its reason.
- A submission that fails LVS runs no extraction and no simulation (`NEEDS` in
  `mcml/grader/engine.py`); the test checks its work folder holds no ngspice run.

## Measured throughput

`make bench-grading` (benchmarks/grading.py) grades a class of 30: per lab 15 submissions of
tests/cases/class_submissions.py (lab 1: 3 good layouts, 2 skeletons, 4 damaged references; lab 2: 4 good, 3 skeletons,
2 damaged; each with
6 broken files: truncated, empty, not GDS, wrong top cell, over the size limit, over the
shape limit), lab 1 then lab 2, with `--force`, pinned with `taskset`. The machine is shared
with other engineers' jobs: the load average before and after each run is given beside it.
Only 2 and 3 cores were measured: the team's rule on this 8-core machine is at most 3
parallel jobs, so an 8-core figure would either break it or be measured against other
people's work.

What the run of 16 Dec 2026 (06:00 UTC, table below) shows:

- **2 cores: 30 submissions in 561 s, 3.2 per minute.** Every verdict in the class tables
  (`build/bench/grading/out-*/lab*/class.md`) was the expected one: the good layouts pass,
  skeletons and damaged references fail at the level they break, the six broken files are
  refused with their own reason in about 1 s each.
- **3 cores: no faster (3.2 per minute).** The machine was saturated by other jobs (load
  average 15 to 25; /proc/stat sampled at 06:12 showed every core 77 to 100 % busy), so the
  third core added little: the summed DRC time of lab 1 rose from 274 s to 452 s for the
  same 9 DRC runs. On free cores the class run is embarrassingly parallel (one process per
  submission, nothing shared but the yardstick, read-only once built): at 2 cores the
  summed level time of lab 1 (463 s) over 2 is 232 s against 253 s of wall time.
- **Where the time goes: DRC.** It is 59 % (lab 1) and 58 % (lab 2) of the summed level
  time at 2 cores. One run_drc.py on the lab 1 reference, pinned to 2 cores, took 26.9 s
  wall and 20.9 s of CPU, and no faster with `--density_thr=1` or `2` (23.9 to 27.5 s): the
  deck runs single-threaded, so cores help only by grading more submissions at once.
  LVS is 14 to 17 %, simulation (function, swing, delay) 23 to 27 %, extraction under 1 %.
- **The common failing path is short.** A submission that fails LVS (the skeleton, a
  missing contact) runs no extraction and no simulation: 34 to 56 s, mostly DRC,
  against 67 to 87 s for a passing layout (2-core run).

Benchmark target, set from this run: **at least 3.0 submissions per minute on 2 cores**
(`TARGET_PER_MINUTE_ON_2_CORES` in benchmarks/grading.py; `make bench-grading` prints met
or MISSED; it is a benchmark, never a test). The next step for speed is the DRC deck: a
grade could run DRC and LVS at once (they are independent), which halves neither's CPU but
shortens one submission's wall time when cores are free.

<!-- measured by benchmarks/grading.py below -->
| cores (taskset) | --jobs | submissions | wall s | submissions/min | load avg before / after |
|---|---|---|---|---|---|
| 0,1 | 2 | 30 | 561 | 3.21 | 24.94 14.67 8.56 / 17.44 18.96 14.39 |
| 0,1,2 | 3 | 30 | 563 | 3.20 | 17.44 18.96 14.39 / 15.03 16.58 15.29 |

Where the time goes (seconds summed over the class, by level; the wall time is shorter by the parallelism):

| cores | lab | wall s | template | drc | lvs | extraction | function | swing+delay | outcomes |
|---|---|---|---|---|---|---|---|---|---|
| 0,1 | lab1 | 253 | 0 | 274 | 78 | 3 | 18 | 90 | pass 3, refused 6, fail 6 |
| 0,1 | lab2 | 308 | 0 | 340 | 85 | 4 | 21 | 138 | pass 4, refused 6, fail 5 |
| 0,1,2 | lab1 | 252 | 0 | 452 | 104 | 3 | 18 | 97 | pass 3, refused 6, fail 6 |
| 0,1,2 | lab2 | 311 | 0 | 506 | 105 | 5 | 32 | 174 | pass 4, refused 6, fail 5 |
