# Block: a bank of MCML delay lines placed and routed with OpenROAD-flow-scripts

Written by `make block` (mcml/block/run.py); the routed result stays in build/block/.
The netlist is written from mcml.cells.CELLS (mcml/block/design.py): 4
delay lines, each a kit flip-flop (Q / Q_N) into 13 cells of ours (every logic cell
of the registry in turn) into one kit flip-flop per output wire. Placed by the global
placer, no cell hand-placed; VBN/VBP from our bias grid (mcml/block/pdn.tcl). One clean
`make` of ORFS (platform ihp-sg13g2) on 2 threads (NUM_CORES), on a shared machine:
run times are wall-clock seconds of this run. The CI block (`make block`, the tests) is
the same netlist with fewer lines; `make block-full` holds at least 96 cells of ours.

![placed block](block_ci.png)

| item | value |
|---|---|
| MCML instances | 52 |
| kit instances (without fill) / fill and decap | 19 / 391 |
| rows holding MCML cells / rows | 25 / 26 |
| core (um) | 103 x 103 |
| standard-cell area (um^2) | 5882.3 |
| utilisation | 58.3 % |
| detailed-routing violations | 0 |
| pin access in global / detailed routing (s) | 393 / 657 |
| detailed routing: iterations / step (s) | 19 / 1851 |
| bias grid: every MCML VBN/VBP pin under a line of its net, lines strapped | pass |
| kit cells blocked under the lines in the block | pass |
| MCML nets in the routed netlist as designed (no kit buffer) | pass |
| OpenSTA typ with SPEF: worst slack / WNS / TNS (ns) | 3.483 / 0.0 / 0.0 |
| OpenSTA checks (Liberty bound, SPEF annotated, check_setup) | pass |
| run_drc.py --no_density on the merged GDS | clean |
| run_lvs.py deep vs write_cdl + kit CDL + ours | match |
| run time: ORFS / checks / DRC / LVS / total (s) | 2425 / 1 / 122 / 24 / 2575 |

| MCML cell | instances |
|---|---|
| mcml_and2_pmos_1 | 4 |
| mcml_buf_pmos_1 | 4 |
| mcml_buf_pmos_2 | 4 |
| mcml_buf_pmos_4 | 4 |
| mcml_buf_rppd_1 | 4 |
| mcml_buf_rppd_2 | 4 |
| mcml_buf_rppd_4 | 4 |
| mcml_mux2_pmos_1 | 4 |
| mcml_nand2_pmos_1 | 4 |
| mcml_nor2_pmos_1 | 4 |
| mcml_or2_pmos_1 | 4 |
| mcml_xnor2_pmos_1 | 4 |
| mcml_xor2_pmos_1 | 4 |

| kit cell (fill and decap left out) | instances |
|---|---|
| sg13g2_buf_1 | 2 |
| sg13g2_buf_4 | 3 |
| sg13g2_dfrbp_1 | 4 |
| sg13g2_dfrbpq_1 | 8 |
| sg13g2_dlygate4sd3_1 | 2 |

## Bias pins and the kit cells under the lines

The bias pins stay `USE SIGNAL` in the LEF: the Liberty states them as input pins with a
characterised capacitance and no arcs, and a LEF `USE POWER` pin that Liberty calls a
signal pin is two contradicting views of one pin. What makes the tools treat VBN/VBP as
supplies is the net: the block flow connects them with `add_global_connection -power`
and declares them `-secondary_power` of the core domain, so they are special supply nets
that pin placement, the placer, the resizer and the router leave to pdngen.

Kit cells: by the kit's LEF pin shapes and its DEFAULT Via1 definitions, 12 of the
283 signal pins of the kit's 85 cells have no Via1 whose Metal2 pad keeps Mn.b from
the lines at the template's tracks (N and FS rows), in 11 cells, kept out of the
block by DONT_USE_CELLS: sg13g2_a21o_1, sg13g2_and2_1, sg13g2_and2_2, sg13g2_and3_1, sg13g2_and3_2, sg13g2_dlhr_1, sg13g2_nand2b_1, sg13g2_nand4_1, sg13g2_nor2b_2, sg13g2_or2_2, sg13g2_tielo.
Moving the tracks instead (every VBN / VBP pair on the 0.42 um grid, VBN below and VBP
above the NWell edge) gives:

| VBN y (um) | VBP y (um) | blocked kit pins | blocked kit cells |
|---|---|---|---|
| 0.42 | 2.10 | 184 | 74 |
| 0.42 | 2.52 | 63 | 49 |
| 0.42 | 2.94 | 12 | 11 |
| 0.42 | 3.36 | 5 | 5 |
| 0.84 | 2.10 | 283 | 78 |
| 0.84 | 2.52 | 63 | 49 |
| 0.84 | 2.94 | 12 | 11 |
| 0.84 | 3.36 | 12 | 11 |
| 1.26 | 2.10 | 205 | 76 |
| 1.26 | 2.52 | 18 | 14 |
| 1.26 | 2.94 | 63 | 49 |
| 1.26 | 3.36 | 63 | 49 |
| 1.68 | 2.10 | 180 | 74 |
| 1.68 | 2.52 | 205 | 76 |
| 1.68 | 2.94 | 283 | 78 |
| 1.68 | 3.36 | 184 | 74 |

The fewest blocked cells: VBN 0.42 / VBP 3.36 um (5 pins in 5 cells);
the template's tracks (VBN 0.84, VBP 2.94) block 12 pins in 11 cells.
The tracks sit over the tail and load gates of every cell of ours, so moving them means
redrawing every cell and its views; the tracks stay and the blocked cells are DONT_USE.
