# XOR2, XNOR2 and MUX2: the split floorplan

Issue 9, the two-pair series-gated cells. Written by hand from the runs named in each
section; per-net capacitance from `python -m mcml.stage.series_checks caps <cell>` (Magic
R+C, `mcml.harness.pex.net_totals`: wiring and coupling only, no junction or gate
capacitance; Magic's unnamed inner nets named as in the hand CDL), swing and t_PD from the
grader's fan-out-of-one bench (`mcml.bench.delay_deck`, the pin farther from the target
is the swing), grades from `python -m mcml.grader.cli <cell> --jobs 3 --json ...`.
Tolerance on the swing: 0.315 to 0.385 V.

## Before: the (Pair, Pair) floorplans

MUX2 was `| tail | U_l | L | U_r | loads |`, XOR2 and XNOR2
`| MP_x | U_l | shared tab | U_r | L_r | L_l | tail | MP_y |`: the loads at the far ends
of the cell, each output run over the whole cell (MUX2's two on R1 and R2, side by side).

| net (fF) | XOR2 | XNOR2 | MUX2 | AND2 (reference) |
|---|---|---|---|---|
| Z_P | 6.43 | 5.05 | 7.55 | 3.53 |
| Z_N | 5.05 | 6.43 | 7.92 | 1.75 |
| upper inputs (P / N) | A 2.93 / 8.69 | A 2.93 / 8.69 | D0 1.65 / 2.02, D1 1.63 / 2.01 | A 2.02 / 2.50 |
| X1 / X2 (MUX2: X1 / X0) | 8.52 / 4.28 | 8.52 / 4.28 | 4.01 / 4.50 | 5.04 / - |
| S (MUX2: CS) | 6.01 | 6.01 | 8.58 | 5.65 |
| width um | 30.24 | 30.24 | 27.36 | 20.64 |

MUX2's Z_P and Z_N coupled to each other by 2.79 fF (counted twice by the differential
swing); XOR2's A_N ran on LO beside VBN for the whole cell (2.96 fF to VBN).

XOR2 graded as drawn then (commit 4d57b51, 1 ns per bit): swing 0.274 to 0.307 V (fails
at every condition; worst arc B, typical 125 C, Z_P), t_PD 127 to 177 ps. XNOR2 is the same
drawing with Z_P and Z_N swapped; MUX2 was not graded again (the issue's earlier grades:
0.23 to 0.30 V, 150 to 230 ps).

## The split floorplan (mcml/stage/series.py, draw_split_series)

    | tail | L_m | L_o | U_a | middle pair | U_d |

The lower pair is two devices, each with its tab on its left. L_m drains onto X_m, the
middle pair's sources (MID); L_o drains onto X_o, which hops on HI to U_a and runs on LO
under the rest to U_d: U_a and U_d are the other upper pair, split around the middle one.

- MUX2 (D0's pair in the middle, D1's devices either side): U_a's drain net is the
  middle pair's left device's, U_d's the right one's, so each output is a short R1 run on
  its own half of the upper stack, its load over the end drain; the two never run side
  by side.
- XOR2, XNOR2 (the X2 pair in the middle, X1's devices either side): each A gate faces its
  twin across one shared tab, so neither A net leaves the stack; the outputs interleave,
  one on R1 and one on HI.

Both keep the template (pins with a Via1 landing at every track phase, no Metal2 within
Mn_b), the kit's DRC alone and in the rows of tests/cases/views_rows.py (alone, 3 x 3
array N / FS, beside kit cells), and LVS against the hand CDL. AND2, NAND2, OR2, NOR2, the
buffers, the latch and the converter are XOR-identical to before (every layer of the
flattened top cell).

### With the pairs as they were (2x below, 2x above; commit 2dddb7d)

| net (fF) | XOR2 | MUX2 |
|---|---|---|
| Z_P | 3.65 | 2.17 |
| Z_N | 2.53 | 2.41 |
| upper inputs (P / N) | A 2.68 / 2.87 | D0 2.03 / 1.72, D1 2.04 / 1.47 |
| X1 / X2 (MUX2: X1 / X0) | 7.46 / 6.18 | 8.99 / 6.38 |
| S (MUX2: CS) | 6.50 | 6.50 |
| width um | 24.48 | 26.88 |

The inner nets got longer (X_o spans the upper stack, and X_m on MID runs over X_o on LO:
2.03 fF between X1 and X2 in XOR2). Extracted XOR2 at its worst conditions
(build/gates study runs of `delay_deck`):

| arc, condition | 1 ns per bit | 1.5 ns per bit | t_PD |
|---|---|---|---|
| B typical 125 C | 0.283 V (before: 0.274) | 0.313 V | 165 ps (before: 176) |
| A typical 125 C | 0.311 V (before: 0.281) | 0.321 V | 99 ps (before: 135) |
| B slow 125 C | 0.291 V (before: 0.282) | 0.319 V | 166 ps (before: 177) |

Arc A (upper inputs, outputs and A nets now short) gained 30 mV and 36 ps; arc B (the
lower pair switches between the X nets) 9 mV. At 1.5 ns per bit arc B still misses by
2 mV at typical 125 C: the schematic itself reaches only 0.319 V there (the off lower
device's leak into the other output at 125 C, reports/headroom.md).

### Upper pairs 3x (commit 1902537)

Schematic (hand CDL resized, the grader's bench at 1.5 ns per bit), XOR2 and MUX2 alike:

| lower / upper | lower arc typical 125 C | upper arc typical 125 C | lower arc slow 125 C |
|---|---|---|---|
| 2.8 / 4 and 2.8 / 4 | 0.319 V, 87 ps | 0.323 V (MUX2 0.329), 56 ps | 0.327 V |
| 2.8 / 4 and 4.2 / 6 | 0.335 V, 100 ps | 0.337 V (MUX2 0.341), 74 ps | 0.348 V |

So the upper pairs are drawn 3x (DIRECT_UPPER_UNITS, as the AND2 family); tail, loads and
bias devices stay the buffer's (row_bias_mismatch). Extracted XOR2 at 1.5 ns per bit:
arc B typical 125 C 0.319 V (t_PD 200 ps), arc A 0.330 V (135 ps), arc B slow 125 C
0.331 V (202 ps).

| net (fF) | XOR2 | MUX2 |
|---|---|---|
| Z_P | 5.25 | 3.02 |
| Z_N | 3.58 | 3.28 |
| upper inputs (P / N) | A 3.67 / 3.86 | D0 2.52 / 2.22, D1 2.54 / 1.96 |
| X1 / X2 (MUX2: X1 / X0) | 9.64 / 7.77 | 11.50 / 7.94 |
| S (MUX2: CS) | 6.50 | 6.50 |
| width um | 28.80 | 30.72 |

## Graded: every level passes at 1.5 ns per bit

`python -m mcml.grader.cli <cell> --jobs 3 --json ...` on the reference as drawn, with
`conditions.bit_time: 1.5e-9` in the datasheet; max_tpd per corner 15 % over the worst
t_PD measured. Swing judged on both output pins; the lower-pair arc at typical 125 C is
the worst in every cell.

| cell | swing V (both pins) | worst at | I_SS uA | t_PD ps | max_tpd typical / slow ps | width um |
|---|---|---|---|---|---|---|
| mcml_xor2_pmos_1 | 0.319 to 0.353 | B, typical 125 C | 49.9 to 50.4 | 127.2 to 202.0 (A 127 to 136, B 191 to 202) | 230 / 232 | 28.80 |
| mcml_xnor2_pmos_1 | 0.317 to 0.353 | B, typical 125 C | 49.6 to 50.4 | 127.0 to 203.6 (A 127 to 136, B 192 to 204) | 232 / 234 | 28.80 |
| mcml_mux2_pmos_1 | 0.321 to 0.356 | S, typical 125 C | 49.8 to 50.4 | 106.2 to 197.4 (D0, D1 106 to 118, S 186 to 197) | 225 / 227 | 30.72 |

XOR2 graded in 1322 s, XNOR2 in 1545 s, MUX2 in 1884 s (3 jobs, a shared machine at load
15 to 30). XNOR2 and MUX2 were graded with XOR2's max_tpd (230 / 232 ps) and then given
their own, 15 % over their worst (XNOR2 232 / 234 ps over 201.3 / 203.6 ps, MUX2
225 / 227 ps over 195.4 / 197.4 ps); the grader's judge_delay on the same rows passes
(at most 87 % of max_tpd). XNOR2's worst pin is 2 mV inside the tolerance (Z_N, arc B,
typical 125 C: in the mirrored drawing the B-arc chain's slower pin is Z_N).

### Per arc and condition

XOR2:

| arc | corner | T C | swing V | Z_P V | Z_N V | t_PD ps |
|---|---|---|---|---|---|---|
| A | typical | -40 | 0.352 | 0.351 | 0.352 | 129.2 |
| A | typical | 27 | 0.347 | 0.347 | 0.347 | 130.7 |
| A | typical | 125 | 0.330 | 0.330 | 0.331 | 135.0 |
| A | slow | -40 | 0.353 | 0.351 | 0.353 | 127.2 |
| A | slow | 27 | 0.352 | 0.350 | 0.352 | 130.0 |
| A | slow | 125 | 0.341 | 0.341 | 0.342 | 136.0 |
| B | typical | -40 | 0.338 | 0.338 | 0.340 | 192.2 |
| B | typical | 27 | 0.334 | 0.334 | 0.337 | 194.6 |
| B | typical | 125 | 0.319 | 0.319 | 0.322 | 200.0 |
| B | slow | -40 | 0.339 | 0.339 | 0.341 | 190.5 |
| B | slow | 27 | 0.339 | 0.339 | 0.341 | 194.3 |
| B | slow | 125 | 0.331 | 0.331 | 0.334 | 202.0 |

MUX2:

| arc | corner | T C | swing V | Z_P V | Z_N V | t_PD ps |
|---|---|---|---|---|---|---|
| D0 | typical | -40 | 0.355 | 0.354 | 0.355 | 109.8 |
| D0 | typical | 27 | 0.352 | 0.350 | 0.352 | 111.9 |
| D0 | typical | 125 | 0.337 | 0.337 | 0.342 | 117.3 |
| D0 | slow | -40 | 0.354 | 0.354 | 0.354 | 108.0 |
| D0 | slow | 27 | 0.354 | 0.354 | 0.354 | 110.9 |
| D0 | slow | 125 | 0.348 | 0.348 | 0.351 | 117.5 |
| D1 | typical | -40 | 0.356 | 0.354 | 0.356 | 108.0 |
| D1 | typical | 27 | 0.353 | 0.350 | 0.353 | 110.1 |
| D1 | typical | 125 | 0.337 | 0.337 | 0.343 | 115.5 |
| D1 | slow | -40 | 0.355 | 0.355 | 0.355 | 106.2 |
| D1 | slow | 27 | 0.355 | 0.354 | 0.355 | 109.1 |
| D1 | slow | 125 | 0.347 | 0.347 | 0.352 | 115.6 |
| S | typical | -40 | 0.340 | 0.340 | 0.342 | 187.6 |
| S | typical | 27 | 0.336 | 0.336 | 0.338 | 190.1 |
| S | typical | 125 | 0.321 | 0.321 | 0.323 | 195.4 |
| S | slow | -40 | 0.342 | 0.342 | 0.342 | 185.7 |
| S | slow | 27 | 0.340 | 0.340 | 0.342 | 189.5 |
| S | slow | 125 | 0.332 | 0.332 | 0.334 | 197.4 |

XNOR2:

| arc | corner | T C | swing V | Z_P V | Z_N V | t_PD ps |
|---|---|---|---|---|---|---|
| A | typical | -40 | 0.352 | 0.352 | 0.350 | 128.9 |
| A | typical | 27 | 0.346 | 0.348 | 0.346 | 131.0 |
| A | typical | 125 | 0.329 | 0.331 | 0.329 | 135.1 |
| A | slow | -40 | 0.353 | 0.353 | 0.351 | 127.0 |
| A | slow | 27 | 0.352 | 0.352 | 0.350 | 129.9 |
| A | slow | 125 | 0.341 | 0.342 | 0.341 | 135.9 |
| B | typical | -40 | 0.332 | 0.343 | 0.332 | 193.8 |
| B | typical | 27 | 0.330 | 0.339 | 0.330 | 196.5 |
| B | typical | 125 | 0.317 | 0.323 | 0.317 | 201.3 |
| B | slow | -40 | 0.334 | 0.344 | 0.334 | 192.3 |
| B | slow | 27 | 0.335 | 0.343 | 0.335 | 195.9 |
| B | slow | 125 | 0.329 | 0.335 | 0.329 | 203.6 |

## At 1 ns per bit

The grader's bench with `bit_time` 1 ns on the final drawings, lower-pair arc, typical
125 C (the worst condition at 1.5 ns): MUX2 0.276 V (Z_P; Z_N 0.280 V), t_PD 193 ps;
XOR2 0.271 V (Z_P; Z_N 0.276 V), t_PD 197 ps, and its arc A 0.304 V, 134 ps: short of
0.315 V (XOR2 with 2x/2x pairs: 0.283 V). XNOR2 not measured at 1 ns (its run hit the
600 s ngspice limit on a machine at load 48).

## What is left

- The lower-pair arc is slow: t_PD 186 to 204 ps against 106 to 136 ps for the upper
  inputs. The split floorplan shortened the outputs and the upper inputs but lengthened
  the inner nets: X_o spans the upper stack on LO beside VBN, and X_m on MID runs over it
  (2.0 fF between X1 and X2 in XOR2 with 2x pairs, counted twice as they move apart); the
  3x upper pairs add drain and source area. Both settle the switched branch later.
- XNOR2's worst pin is 2 mV inside the tolerance at typical 125 C (XOR2 4 mV, MUX2 6 mV).
- Views were generated (commits e87be70, 4bed55c; Liberty at three corners regenerated
  byte for byte and one arc re-simulated within 10 %, `pytest -m slow`). The block with
  them did not route clean on the platform's tracks (4 lines x 13 cells: 10 violations
  after 18 iterations, pin access 14 min 19 s with -min_access_points 10): the cells'
  internal Metal2 leaves the Via2 above most of their pins a window shorter than the
  platform's 0.48 um Metal3 pitch, which crosses the rows at eight phases. With Metal1
  and Metal3 tracks on the row grid (mcml/block/make_tracks.tcl; the template check now
  asks that every pin reach a Metal3 track) the block routes clean and the cells ship
  (`reports/block_ci.md`). The views are the ones of e87be70 and 4bed55c (LEF regenerated
  byte for byte). Still tight: pins whose only reachable Metal3 track is shared with a
  neighbour pin (MUX2 D1_P / D0_P / Z_N on one track, XNOR2 A_P / Z_N): MUX2 D1_P was the
  last violation, fixed by the router at iteration 23. Internal Metal2 kept off the pins
  (a window of two tracks) would remove it.
