# Lab 4: a VBP-tuned MCML delay stage with a 4-bit tail DAC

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

## Build and check
    .venv/bin/python -m mcml.cli cells            # build/gds/mcml_dco_stage_1.gds
    .venv/bin/mcml-grade lab4                     # the stage graded as a buffer at bench.code (15)
    make lab4-table                               # the ring at every code: reports/lab4.md, CSV, plot
    .venv/bin/python -m pytest -q tests/test_lab4.py

## Damaged references (tests/cases/lab4_damaged.py, tests/test_lab4.py)
- the cross-coupled node cut (the Metal1 run from the cross device's gate to Z_N left
  out): template and DRC clean, rejected by LVS;
- the VBP track moved onto the VDD rail: rejected by the template level.

## Not done yet (issue 11)
The abutted 4-stage block `mcml_dco4_1` with its LEF and the engine's kind `oscillator`
after extraction; the replica-bias cell (kind `bias`) and the benches' mode that uses it;
`make corners LAB=lab4`; the DCO and replica bias in `make block`; the skeleton.
