# Lab 3: the series-gated MCML latch and flip-flop (phase detector to come)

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

## The flip-flop
Cell `mcml_dff_pmos_1` (the latch's pins; Q takes D on the rising edge of CLK_P), also
`status: draft`: two latches of the latch floorplan in one row cell
(`mcml/stage/flip_flop.py`). The master tracks while CLK is low (its tracking clock device
on CLK_N), the slave while CLK is high; the master is drawn mirrored, so its loads face the
slave's and its outputs reach the slave's D tabs in a few um (MQ_N on Metal1 under the
slave's loads, MQ_P on Metal2 over them). The slave takes the master's outputs crossed
(MQ_N on its left D gate), so its n output is Q_P. The clock nets span the cell: each
clock tab carries a Via1/Via2 stack and the two nets run on Metal3, one above the stacks and
one below, so they never cross.

Exercise: read `cells/mcml_dff_pmos_1/cell.py` and the hand-written CDL: which latch is
transparent at the rising edge, and why does the crossed connection not invert Q? Then
break it: `tests/cases/lab3_damaged.py` draws both latches on the same clock phase; it is
drawn well (template and DRC pass) and LVS rejects it at the slave's clock devices.
`python -m mcml.reports.lab3_flip_flop` measures it after extraction
(reports/lab3_flip_flop.md), with the wiring C of the master-to-slave nets.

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
  edge (the latch's falling edge, the flip-flop's rising edge), against the datasheet's
  per-corner limits; for a flip-flop (`clock: {edge: rising}`) also the highest clock at
  which it still divides by two with Q_N fed back to D (by bisection; a lower limit).
A flip-flop's model expects nothing before the first rising edge (the circuit starts in
either state), and its supply current is judged per latch (`targets.tails`).
The benches reuse the combinational ones' bias (VBN matched mirror, VBP replica loop) and
fan-out-of-one load; drivers are the latch itself held transparent (CLK high), see
`clocked_deck` in mcml/bench.py.

## To come (issue 10)
The flip-flop's grade at every condition and its timing limits, the bang-bang phase
detector, Liberty views with sequential groups, and the comparison with sg13g2_dfrbp_1.
