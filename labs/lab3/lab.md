# Lab 3: the series-gated MCML latch (flip-flop and phase detector to come)

Status: the latch grades at the clock its datasheet states (`clock.period`); it stays
`status: draft` until it has views (issue 10, step 3), and this lab has no `lab.yaml` yet.
Grade it by name: `.venv/bin/mcml-grade mcml_latch_pmos_1`.

## The latch
Cell `mcml_latch_pmos_1` (pins D_P, D_N, CLK_P, CLK_N, Q_P, Q_N, VBN, VBP, VDD, VSS;
transparent while CLK_P is high). Two levels of series gating over one tail on VBN:
- the lower pair takes the clock: CLK_P steers I_SS to the tracking pair, CLK_N to the
  hold pair;
- the tracking pair takes D and pulls Q_N (D = 1) or Q_P (D = 0) down;
- the hold pair is cross-coupled: each device's gate sits on the other device's drain,
  so whichever output is low stays low while the clock is low.
Loads, tail and pair sizes are the two-level gates' (`size_stage_drawn(..., levels=2)`,
reports/headroom.md), except the hold pair, three ng=2 units instead of two
(`LATCH_HOLD_UNITS` in mcml/stage/sizes.py): while the latch holds, the off clock device
leaks into the tracking pair, which pulls the output D points to; a wider hold pair keeps
the common source higher and that leak smaller (reports/lab3.md, the hold pair's strength).
The floorplan is the latch's own (`floorplan="latch"`, `_latch` in mcml/stage/series.py):
loads, tracking pair and hold pair side by side, the clock devices apart beside the tail,
so that Q_P and Q_N are short and never run side by side. The hold pair's gate tabs are
wired to the outputs inside the cell and carry no pins.

Exercise: read `cells/mcml_latch_pmos_1/cell.py` (a few lines over the generator) and the
hand-written `mcml_latch_pmos_1.cdl`; explain why the hold pair needs no tail of its own.
Then read reports/lab3.md, "Why the latch was slow": which nets' wiring costs the most
time, and why the same circuit is twice as fast as a schematic.
Then break it: `tests/cases/lab3_damaged.py` draws the latch with D and CLK swapped and
with the hold pair's gates on pins of their own; both fail LVS (`tests/test_lab3.py`).

## What the grader checks (kind: sequential)
The datasheet's `kind: sequential` picks the levels (mcml/grader/engine.py):
template, DRC, LVS, extraction, then on the extracted netlist at typical and slow, -40, 27
and 125 C (mcml/grader/sequential.py):
- **function**: a 14-phase clocked sequence (clock edges at the phase boundaries, each
  phase half the datasheet's `clock.period`, D a quarter phase later) against the Verilog
  model run by iverilog, at the end of each phase: a cell is graded at the clock it claims;
- **swing**: at Q_P and Q_N, the lowest high level minus the highest low level over the
  sequence, and the tail current, against the datasheet's target and tolerance;
- **timing**: clock-to-Q, and setup and hold found by bisection around the capturing
  (falling) edge, against the datasheet's per-corner limits.
The benches reuse the combinational ones' bias (VBN matched mirror, VBP replica loop) and
fan-out-of-one load; drivers are the latch itself held transparent (CLK high), see
`clocked_deck` in mcml/bench.py.

## To come (issue 10)
The flip-flop (two latches on opposite clock phases in one row cell, graded on the rising
edge and on its highest divide-by-two rate), the bang-bang phase detector, Liberty views
with sequential groups, and the comparison with sg13g2_dfrbp_1.
