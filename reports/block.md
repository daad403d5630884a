# Block: our cells placed and routed with OpenROAD-flow-scripts

Written by `make block` (mcml/block/run.py); the routed result stays in build/block/.
Cells from mcml.cells.CELLS: mcml_fill_1, mcml_fill_2, mcml_fill_4; kit cells: sg13g2_dfrbp_1, two sg13g2_buf_1,
and the flow's fillers. Core 100 x 100 um, one clean
`make` of ORFS (platform ihp-sg13g2).

| item | value |
|---|---|
| die area (um^2) | 18225 |
| core area (um^2) | 9765 |
| standard-cell area (um^2) | 79.8 |
| instances (without fillers) | 6 |
| utilisation | 0.82 % |
| worst slack, typ (ns, OpenSTA with SPEF) | 4.821 |
| WNS / TNS (ns) | 0.0 / 0.0 |
| detailed-routing violations | 0 |
| placement check (row, abutment, bias ports) | pass |
| OpenSTA (Liberty bound, SPEF annotated, check_setup) | pass |
| run_drc.py --no_density | clean |
| run_lvs.py deep vs write_cdl + kit CDL + ours | match |
| run time: ORFS / checks / DRC / LVS (s) | 82 / 1 / 105 / 12 |

The utilisation is low on purpose: the platform's power grid needs a core of 100 um
or more, and the block holds one of each cell. Our cells and the two kit drivers are
one hand-placed abutting group in one row, so their Metal2 VBN/VBP tracks form one
unbroken line, and every one of our cells also gets VBN/VBP from the top-level ports
as a routed net (kit fillers, which carry no Metal2, are never inside the group).

## Status (written by hand; `make block` rewrites the table above)
The table is from the template cells only (mcml_fill_1/2/4, committed views): a run
over the whole registry stops before routing. mcml_buf_pmos_1 (lab1) has signal
pins 0.42 x 0.20 um on Metal1 with the rest of the net's Metal1 hidden as OBS
(`lef write -pinonly -hide`); a Via1 needs at least 0.21 x 0.29 um of Metal1
(V1.c 0.01 / V1.c1 0.05 around 0.19), so the router finds no access point
(DRT-0073 on u_mcml_buf_pmos_1/A_P). With a build-only LEF copy whose pins were
0.30 um tall, routing got past pin access but TritonRoute reported a broken
connectivity on VBN/VBP (DRT-0206: it treated two abutting Metal2 bias pins as
unconnected). Both are open; see the helper's report.
