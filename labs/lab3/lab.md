# Lab 3: the series-gated MCML latch (flip-flop and phase detector to come)

Status: draft. The latch is built, DRC and LVS clean and graded, but its swing after
extraction is short (reports/lab3.md), so it is `status: draft` and this lab has no
`lab.yaml` yet: `make grade` would fail on its reference. Grade it by name:
`.venv/bin/mcml-grade mcml_latch_pmos_1`.

## The latch
Cell `mcml_latch_pmos_1` (pins D_P, D_N, CLK_P, CLK_N, Q_P, Q_N, VBN, VBP, VDD, VSS;
transparent while CLK_P is high). Two levels of series gating over one tail on VBN:
- the lower pair takes the clock: CLK_P steers I_SS to the tracking pair, CLK_N to the
  hold pair;
- the tracking pair takes D and pulls Q_N (D = 1) or Q_P (D = 0) down;
- the hold pair is cross-coupled: each device's gate sits on the other device's drain,
  so whichever output is low stays low while the clock is low.
Loads, tail and pair sizes are the two-level gates' (`size_stage_drawn(..., levels=2)`,
reports/headroom.md): the stage is the MUX2's with D on one upper pair and Q on the other.
In the layout the hold pair's gate tabs are wired to the outputs inside the cell
(`cross_coupled` in mcml/stage/series.py) and carry no pins.

Exercise: read `cells/mcml_latch_pmos_1/cell.py` (five lines over the generator) and the
hand-written `mcml_latch_pmos_1.cdl`; explain why the hold pair needs no tail of its own.
Then break it: `tests/cases/lab3_damaged.py` draws the latch with D and CLK swapped and
with the hold pair's gates on pins of their own; both fail LVS (`tests/test_lab3.py`).

## What the grader checks (kind: sequential)
The datasheet's `kind: sequential` picks the levels (mcml/grader/engine.py):
template, DRC, LVS, extraction, then on the extracted netlist at typical and slow, -40, 27
and 125 C (mcml/grader/sequential.py):
- **function**: a 14-phase clocked sequence (clock edges at the phase boundaries, D a
  quarter phase later) against the Verilog model run by iverilog, at the end of each phase;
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
