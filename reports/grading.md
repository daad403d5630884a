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
tests/cases/class_submissions.py (lab 1: 3 good layouts, 2 skeletons, 4 damaged references;
lab 2: 4 good, 3 skeletons, 2 damaged; each with 6 broken files: truncated, empty, not GDS,
wrong top cell, over the size limit, over the shape limit), lab 1 then lab 2, with
`--force`, pinned with `taskset` to cores 0,1 and then to all 8 cores of the machine, with
`--jobs` equal to the cores. The load average before and after each run is given beside it.

What the run of 16 Dec 2026 (18:26 UTC, table below; nothing else ran on the machine) shows:

- **2 cores: 30 submissions in 379 s, 4.7 per minute.** Every verdict in the class tables
  (`build/bench/grading/out-*/lab*/class.md`) was the expected one: the good layouts pass,
  skeletons and damaged references fail at the level they break, the six broken files are
  refused with their own reason in at most 1 s each.
- **8 cores: 30 submissions in 127 s, 14.2 per minute (3.0x the 2-core rate).** Not 4x,
  because a class of 15 per lab does not fill 8 slots: 6 of the 15 are refused at once, so
  the 9 real grades run in two waves of at most 8, and the wall time of a lab is about two
  grades end to end (one grade's levels run one after the other: 48 to 59 s for a passing
  layout, 24 s for one that fails LVS, lab 1). A larger class scales further: the grades
  share nothing but the yardstick, read-only once built.
- **Where the time goes: DRC and simulation.** Of the summed level time at 2 cores, DRC is
  42 % (lab 1) and 45 % (lab 2), simulation (function, swing, delay) 45 % and 40 %, LVS
  13 %, extraction about 1 %. run_drc.py runs single-threaded, so cores help only by
  grading more submissions at once.
- **The common failing path is short.** A submission that fails LVS (the skeleton, a
  missing contact) runs no extraction and no simulation: 21 to 27 s at 2 cores, mostly DRC,
  against 50 to 70 s for a passing layout.

Benchmark target: **at least 3.0 submissions per minute on 2 cores**
(`TARGET_PER_MINUTE_ON_2_CORES` in benchmarks/grading.py, set from the first measurement on
a loaded machine; `make bench-grading` prints met or MISSED; it is a benchmark, never a
test). This run met it (4.7). The next step for speed is a grade's own critical path: DRC
and LVS are independent and could run at once, which shortens one submission's wall time
when cores are free (the 8-core case above).

<!-- measured by benchmarks/grading.py below -->
| cores (taskset) | --jobs | submissions | wall s | submissions/min | load avg before / after |
|---|---|---|---|---|---|
| 0,1 | 2 | 30 | 379 | 4.74 | 1.71 1.83 4.73 / 2.53 2.26 3.93 |
| 0,1,2,3,4,5,6,7 | 8 | 30 | 127 | 14.20 | 2.53 2.26 3.93 / 5.34 3.57 4.22 |

Where the time goes (seconds summed over the class, by level; the wall time is shorter by the parallelism):

| cores | lab | wall s | template | drc | lvs | extraction | function | swing+delay | outcomes |
|---|---|---|---|---|---|---|---|---|---|
| 0,1 | lab1 | 199 | 0 | 156 | 47 | 4 | 20 | 146 | fail 6, pass 3, refused 6 |
| 0,1 | lab2 | 180 | 0 | 154 | 46 | 4 | 15 | 124 | fail 5, pass 4, refused 6 |
| 0,1,2,3,4,5,6,7 | lab1 | 72 | 0 | 159 | 45 | 3 | 18 | 108 | fail 6, pass 3, refused 6 |
| 0,1,2,3,4,5,6,7 | lab2 | 55 | 0 | 126 | 36 | 4 | 12 | 90 | fail 5, pass 4, refused 6 |
