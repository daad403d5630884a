# Lab 4: a VBP-tuned MCML delay stage with a 4-bit tail DAC, and a 4-stage ring DCO

Cell `mcml_dco_stage_1` (pins A_P, A_N, Z_P, Z_N, D0..D3, VBN, VBP, VDD, VSS; Z_P = A_P):
the lab 1 buffer (NMOS pair, triode sg13_lv_pmos loads on VBP) with a cross-coupled NMOS
pair on its common source and a tail made of a 4-bit binary DAC of series-switched
fingers on VBN, in the slice template (48 sites, 23.04 x 3.78 um). Four of them in a ring,
one pair of wires crossed, make a digitally controlled oscillator.

## Why each part
Measured on the schematic before the layout: `reports/lab4_circuit.md`
(`python -m mcml.study.dco`).
- The delay of an MCML stage is about R_D C (000_09eb028cc732efb4.txt, eq. 1 with the
  delay model of section 3): with the load's R fixed, changing the tail current only
  changes the swing. Holding the swing with VBP (the replica loop) makes R_D = swing / I,
  so the delay falls with the tail current: the DAC sets I, VBP follows it.
- At low codes the triode load is near its threshold and gives little gain: the
  cross-coupled pair keeps the ring oscillating with its full swing (without it the swing
  decays to a few mV at 125 C).
- The tail DAC: a base finger always on (so code 0 still oscillates), D0..D3 switching
  1, 2, 4 and 8 units, one unit 1/16 of the buffer's tail; each finger sits on its own
  NMOS switch at its source (gate at the CMOS code level, 0 V or VDD). The switch costs
  about 10 % of the current, the same in every finger.

## The ring DCO
`mcml_dco4_1` (pins Z_P, Z_N, D0..D3, VBN, VBP, VDD, VSS; 192 sites, 92.16 x 3.78 um):
four stages abutted in one row, the second and fourth mirrored so that the cores of the
first two and of the last two sit side by side; ring wires on Metal5 and code bits on
Metal3 over via stacks above the pin band (mcml/stage/dco_ring.py); the last pair crossed
back to the first stage. Its LEF is `cells/mcml_dco4_1/mcml_dco4_1.lef`
(`python -m mcml.stage.dco_ring`). Kind `oscillator`: after template, DRC, LVS and
extraction, every code at typical and slow, -40/27/125 C, judged for oscillation,
monotonic code-to-frequency, tuning range (at least 2:1), swing and start-up from rest.

## Build and check
    .venv/bin/python -m mcml.cli cells            # build/gds/mcml_dco_stage_1.gds, mcml_dco4_1.gds
    .venv/bin/mcml-grade lab4                     # one verdict per reference: the stage (as a
                                                  # buffer at bench.code 15) and the ring DCO
    make lab4-table                               # the extracted ring at every code: reports/lab4.md, CSV, plot
    make lab4-table NETLIST=schematic             # the same on the hand CDL: reports/lab4_schematic.md
    .venv/bin/python -m pytest -q tests/test_lab4.py

## Skeleton and damaged references (tests/cases/, tests/test_lab4.py)
- skeleton (`lab4_skeleton.py`): frame, core and code pins, the tail DAC left out:
  template and DRC pass, LVS fails, the rest is not run;
- the cross-coupled node cut (the Metal1 run from the cross device's gate to Z_N left
  out): template and DRC clean, rejected by LVS;
- the VBP track moved onto the VDD rail: rejected by the template level;
- the ring wired straight (its last pair not crossed): template and DRC clean, rejected
  by LVS.

## Not done yet (issue 11)
The replica-bias circuit is chosen on the schematic (`make lab4-rbias`,
`reports/lab4_replica_bias.md`); its cell (kind `bias`), drawn, and the benches' mode that
uses it extracted; `make corners
LAB=lab4` for the ring; the DCO and replica bias in `make block`.
