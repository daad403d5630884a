# Block: our cells placed and routed with OpenROAD-flow-scripts

Written by `make block` (mcml/block/run.py); the routed result stays in build/block/.
Cells from mcml.cells.CELLS: mcml_fill_1, mcml_fill_2, mcml_fill_4, mcml_buf_pmos_1, mcml_buf_rppd_1; kit cells: sg13g2_dfrbp_1, two sg13g2_buf_1,
and the flow's fillers. Core 100 x 100 um, one clean
`make` of ORFS (platform ihp-sg13g2).

| item | value |
|---|---|
| die area (um^2) | 18225 |
| core area (um^2) | 9765 |
| standard-cell area (um^2) | 255.8 |
| instances (without fillers) | 8 |
| utilisation | 2.62 % |
| worst slack, typ (ns, OpenSTA with SPEF) | 4.694 |
| WNS / TNS (ns) | 0.0 / 0.0 |
| detailed-routing violations | 0 |
| placement check (row, abutment, bias ports) | pass |
| OpenSTA (Liberty bound, SPEF annotated, check_setup) | pass |
| run_drc.py --no_density | clean |
| run_lvs.py deep vs write_cdl + kit CDL + ours | match |
| run time: ORFS / checks / DRC / LVS (s) | 39 / 0 / 29 / 6 |

The utilisation is low on purpose: the platform's power grid needs a core of 100 um
or more, and the block holds one of each cell. Our cells, then the two kit drivers, are
one hand-placed abutting group from the left end of a row, so their Metal2 VBN/VBP
tracks form one unbroken line. VBN and VBP are special nets: the router leaves them
alone (routed as ordinary nets, it stopped with DRT-0206 on the abutting pins), each
port is a Metal2 pin from the die edge onto its line, and the placement check sees that
the pins meet the first cell's tracks and that no kit cell breaks the run. For the same
reason the two bias ports are the only drivers OpenSTA may find without parasitics.
Signal pins are reached by a Via1 on a vertical Metal2 track (docs/template.md).
