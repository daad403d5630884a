# Lab 1: MCML buffer with triode sg13_lv_pmos loads

Cell `mcml_buf_pmos_1` (pins A_P, A_N, Z_P, Z_N, VBN, VBP, VDD, VSS; Z_P = A_P): an NMOS
differential pair, an NMOS tail on VBN and two triode PMOS loads on VBP, in the slice
template (21 sites, 10.08 x 3.78 um).

## From targets to sizes
Targets in `cells/mcml_buf_pmos_1/datasheet.yaml`: I_SS = 50 uA, single-ended swing 0.35 V, NM = 0.10 V.
`mcml/sizing.py` applies 000_09eb028cc732efb4.txt: eq. 1 (R_D = swing / I_SS), eq. 10
(A_V from swing and NM, with the paper's V_swing = 2 x our single-ended swing, eq. 2),
eq. 12 (pair W_n), eqs. 3-4 inverted for the load W_p at V_SG = 0.95 V, and a square law
for the tail at VBN = 0.60 V. The SG13G2 constants come from ngspice on the kit's models:
`.venv/bin/python -m mcml.sizing --fit` (see reports/sizing_fit.md, labs/sizing_fit.yaml).
`.venv/bin/python -m mcml.sizing --size 50e-6 0.35 0.1` prints the sizes.

| device | sized | drawn (CDL) | why different |
|---|---|---|---|
| pair MN1/MN2 | W 1.465 L 0.13 | W 1.44 L 0.13 ng 2 | finger trimmed so the gate metal keeps M1.e from VSS in a 3.78 um row |
| tail MN3+MN4 | W 2.545 L 1.0 | 2 x (W 1.28 L 1.0 ng 2) | fingers on the grid, two halves sharing their drains |
| loads MP1/MP2 | W 0.995 L 0.2 | W 0.975 L 0.2 ng 1 | gate bar keeps M1.e from VDD |

The replica loop on VBP absorbs the 2 % load trim. If the sizes change, edit
`mcml_buf_pmos_1.cdl` by hand; `tests/test_lab1.py` rebuilds the cell and runs LVS.

## Build and check
    .venv/bin/python -m mcml.cli cells          # build/gds/mcml_buf_pmos_1.gds
    .venv/bin/mcml-grade lab1                   # template, DRC, LVS, PEX, function, swing, delay
    .venv/bin/python -m pytest -q tests/test_lab1.py tests/test_bench.py tests/test_sizing.py

One grade of the reference (`mcml-grade lab1`) takes about 60 to 70 s wall time on 8 cores
(reports/lab1.md states the figure of its own run); the simulations of a level run in
parallel over every core the process may use (mcml/harness/spice.py run_many), with one
progress line per finished simulation on stderr. The first grade after a source change
also measures the reference once for the delay yardstick (6 more simulations, cached under
build/grade/). A layout that fails LVS stops there: about 20 to 30 s.

The delay level checks two things at every condition: the datasheet's design limit
`targets.max_tpd` for the corner (a spec the reference must meet too) and at most
1 + `tolerance.delay` times the reference's own delay.

Reports: `.venv/bin/python -m mcml.reports.lab1` writes reports/lab1.md (measured figures
beside the kit's sg13g2_buf_1, and the power crossover frequency); `make corners LAB=lab1`
writes reports/lab1_corners.csv and .md (tt, ss, ff, sf, fs at -40, 27, 125 C).
Student skeleton and damaged references the grader must reject: tests/cases/lab1_skeleton.py,
tests/cases/lab1_rejects.py, graded in tests/test_grade_lab1.py.

## Bench (mcml/bench.py)
Ideal differential source (MCML levels, 30 ps edges) -> an identical driver stage -> DUT ->
an identical load stage (fan-out of one) -> a second identical stage. VBN from a diode
mirror (the tail's size) fed by an ideal I_SS; VBP from a replica half-circuit (one load,
one fully-on pair device, one tail) whose ideal amplifier (gain 100, 1 ns pole) sets the
replica's drop to the target swing. Lab 4 replaces that loop with a real cell.

## Measured (schematic CDL vs Magic R+C extraction, fan-out of one)
Produced on commit 8512a1e by the grader (extracted) and the same
bench on the CDL (schematic); regenerate with `mcml-grade lab1`.

| corner | T (C) | view | swing (V) | tpd (ps) | tpd_lh | tpd_hl | I_SS (uA) | power (uW) |
|---|---|---|---|---|---|---|---|---|
| typical | -40 | schematic | 0.357 | 29.4 | 29.4 | 29.4 | 48.2 | 57.9 |
| typical | -40 | extracted | 0.358 | 45.3 | 45.1 | 45.4 | 48.1 | 57.7 |
| typical | 27 | schematic | 0.351 | 29.5 | 29.5 | 29.5 | 48.5 | 58.2 |
| typical | 27 | extracted | 0.353 | 45.6 | 45.6 | 45.6 | 48.4 | 58.1 |
| typical | 125 | schematic | 0.334 | 30.4 | 30.4 | 30.4 | 48.6 | 58.4 |
| typical | 125 | extracted | 0.336 | 46.9 | 47.0 | 46.9 | 48.6 | 58.3 |
| slow | -40 | schematic | 0.356 | 30.1 | 30.1 | 30.2 | 45.5 | 49.1 |
| slow | -40 | extracted | 0.358 | 46.5 | 46.6 | 46.5 | 45.4 | 49.0 |
| slow | 27 | schematic | 0.353 | 30.6 | 30.5 | 30.6 | 45.7 | 49.4 |
| slow | 27 | extracted | 0.354 | 47.3 | 47.4 | 47.2 | 45.6 | 49.2 |
| slow | 125 | schematic | 0.342 | 32.1 | 32.1 | 32.1 | 45.2 | 48.8 |
| slow | 125 | extracted | 0.343 | 49.9 | 49.9 | 49.8 | 45.1 | 48.7 |

The tail mirror is a plain diode mirror: at the slow corner (VDD 1.08 V) the tail's V_DS is
well below the mirror's, so I_SS is 9 to 10 % low; the replica loop keeps the swing on target.
