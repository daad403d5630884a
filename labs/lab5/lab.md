# Lab 5: a CML-to-CMOS converter into sg13g2 flip-flops, and a flash TDC tap

Issue 12: time is measured in MCML and handed to CMOS. The lab stands on the stage
generator, lab 3's latch and lab 4's delay stage.

## The converter
Cell `mcml_c2c_1` (pins A_P, A_N, Z, VBN, VBP, VDD, VSS; Z = A_P, full-swing CMOS): the
buffer's MCML input stage (pair and tail on the row's VBN, I_SS 50 uA) with a
sg13_lv_pmos current-mirror load turns the differential input into one node Y; two CMOS
inverters (Y -> YB -> Z) make Z rail to rail; it drives the kit's `sg13g2_dfrbp_1`
directly. Two feeders from VDD into the common source S, both gated by Y (MN7, NMOS: on
while Y is high; MP7, PMOS: on while Y is low), hold the tail current within its
tolerance at 1.08 V.

### Why the feeders
Figures of the draft without feeders are from its grade (reports/lab5.md before this
change, in git); `python -m mcml.reports.lab5 --circuit-study` reruns the comparison of
the circuits on the schematic, `--pair-study` the draft with wider input pairs.
- With A low the mirror's output-side device pulls Y down, but its load is the mirror,
  which copies the current of the diode side: the tail current has to pass the diode
  side's device, whose gate is at the low input level (VDD - swing). S falls until that
  device carries it, and at slow 1.08 V the tail left saturation (24-29 uA instead of
  50 uA). A wider input pair did not cure it: the gate is still a swing below VDD.
- With A high the diode drops a full V_SG: the diode side's device sits in triode and S
  is low too (42-44 uA at slow).
- A feeder is a current path from VDD into S that does not pass the pair. Gated by Y
  itself, each feeder lets go as soon as Y moves, before the inverters follow; gated by
  YB or Z (tried first) they held S through the whole edge, and the extracted duty cycle
  spread over 44.9-56.9 %. With A low Y sits on S, so MP7 works as a diode from VDD: S
  settles where MP7 and the tail agree (44.2-45.8 uA at slow in that state, the mean of
  both states 45.3-47.0 uA).
- The cost: S held up leaves the pair less overdrive at the next edge, so the delay grew
  from at most 223.7 / 270.7 ps (typical / slow) to 308.8 / 368.0 ps, over the datasheet's
  250 / 300 ps: the delay level fails (`reports/lab5.md`).

## The TDC tap and line
`mcml_tdc_tap_1` (kind `tap`): one `mcml_dco_stage_1` and one `mcml_latch_pmos_1` as
instances in one block (54.24 x 3.78 um): START enters the stage (A_P/A_N) and leaves it
delayed (Z_P/Z_N, the next tap's A); the stage's Z drives the latch's D; STOP is the
latch's clock (CLK_P high: transparent; falling: holds Q). `mcml_tdc8_1` (kind `line`):
eight taps abutted (433.92 x 3.78 um), START chained stage to stage, STOP from the
block's own pins to every latch, the code bits D0..D3 shared; its LEF is
`cells/mcml_tdc8_1/mcml_tdc8_1.lef`. Wiring in `mcml/stage/tdc_tap.py` and
`mcml/stage/tdc_line.py` (via stacks and Metal3/Metal5 tracks, as the ring block's).

## Build and check
    .venv/bin/mcml-grade lab5                     # the converter, every level
    .venv/bin/python -m mcml.reports.lab5         # reports/lab5.md from that grade
    .venv/bin/python -m mcml.reports.lab5_tdc     # reports/lab5_tdc.md: tap delay, extracted line (not run yet)
    make corners LAB=lab5                         # the converter at every process corner
    .venv/bin/python -m pytest -q tests/test_converter.py tests/test_lab5.py

## Damaged references (tests/cases/, tests/test_converter.py, tests/test_lab5.py)
- the converter's input pair swapped (the diode side on A_N): rejected by LVS; after
  extraction Z is the complement of A, which the function and capture levels reject;
- the converter's inverters fed from the mirror's diode node: rejected by LVS;
- the tap with its latch clock cut off (CLK_P reaches no pin): DRC clean, rejected by LVS;
- the line with one tap left off the STOP track: DRC clean, rejected by LVS.

## Not done yet (issue 12)
The grader's levels for the tap and the line (tap delay and the latch's resolution; the
thermometer code over a START-to-STOP sweep, DNL/INL), a skeleton, the tap's and line's
corners, and the line feeding converters into kit flip-flops in `make block`.
