# Lab 4: the delay stage's circuit, chosen on the schematic

Measured with `python -m mcml.study.dco --only drawn no_switch no_cross --jobs 3`
(mcml/study/dco.py; about 10 min on the shared 8-core machine at load 18). Each variant is
a delay-stage netlist written from its parameters, four of them in a ring with one pair of
wires crossed, run by the ring bench of the grader (mcml/grader/oscillator.py): kit models
(cornerMOSlv mos_tt at 1.2 V, mos_ss at 1.08 V), VBN from the buffer's matched mirror
(50 uA into the buffer's tail copy), VBP from an ideal replica loop around one stage of
the same variant on the same code (its low output held 0.35 V below VDD), a 50 uA, 50 ps
kick into one output, 12 ns run, frequency and single-ended peak-to-peak swing over its
last 60 %. I is the ring's supply current divided by four (one stage).

- `drawn`: what mcml_dco_stage_1 draws (pair 1.44/0.13 ng 2, cross-coupled pair
  0.72/0.16 on the same tail, loads 0.975/0.2 on VBP, tail DAC of 0.32 um fingers at
  L 1.0 (u1: L 2.0), each on its own series NMOS switch 0.32/0.13 to VSS; base finger's
  switch on VDD).
- `no_switch`: the same with ideal switches (1 ohm when on): what the series switch costs.
- `no_cross`: the same without the cross-coupled pair.

| variant | condition | code 0: f GHz / swing V / I uA | code 7: f GHz / swing V / I uA | code 15: f GHz / swing V / I uA | f(15)/f(0) |
|---|---|---|---|---|---|
| drawn | typical 27 C | 0.35 / 0.251 / 6.0 | 1.16 / 0.272 / 27.4 | 1.88 / 0.281 / 50.6 | 5.41 |
| drawn | typical 125 C | 0.37 / 0.204 / 6.2 | 1.19 / 0.243 / 27.9 | 1.93 / 0.236 / 51.6 | 5.26 |
| drawn | slow -40 C | 0.30 / 0.277 / 5.4 | 1.07 / 0.283 / 24.7 | 1.73 / 0.290 / 45.2 | 5.77 |
| drawn | slow 125 C | 0.34 / 0.222 / 6.1 | 1.15 / 0.264 / 27.1 | 1.87 / 0.254 / 49.1 | 5.43 |
| no_switch | typical 27 C | 0.37 / 0.251 / 6.6 | 1.24 / 0.273 / 29.8 | 2.01 / 0.280 / 55.1 | 5.35 |
| no_switch | typical 125 C | 0.40 / 0.203 / 6.8 | 1.27 / 0.244 / 30.2 | 2.06 / 0.232 / 55.9 | 5.20 |
| no_switch | slow -40 C | 0.33 / 0.275 / 6.2 | 1.17 / 0.287 / 27.7 | 1.90 / 0.292 / 50.7 | 5.68 |
| no_switch | slow 125 C | 0.38 / 0.216 / 6.8 | 1.24 / 0.263 / 29.9 | 2.02 / 0.251 / 54.1 | 5.35 |
| no_cross | typical 27 C | 1.29 / 0.066 / 6.1 | 3.47 / 0.022 / 27.2 | 5.19 / 0.010 / 50.1 | 4.03 |
| no_cross | typical 125 C | 1.16 / 0.039 / 6.2 | 13.33 / 0.013 / 27.7 | 29.23 / 0.004 / 51.0 | 25.15 |
| no_cross | slow -40 C | 1.16 / 0.166 / 5.4 | 3.32 / 0.154 / 24.4 | 4.97 / 0.145 / 44.4 | 4.29 |
| no_cross | slow 125 C | 1.19 / 0.044 / 6.0 | 3.19 / 0.011 / 26.6 | 11.89 / 0.001 / 47.0 | 9.97 |

Earlier runs of the same bench (the study's other variants, not repeated here): a cross
pair of 1.0 um beside the 1.44 um pair latched at code 0 (no oscillation at any
condition); one strip of single 0.72 um fingers (pair and cross, cross L 0.26 or 0.40)
halved the frequency (1.1 GHz at code 15, typical 27 C) and lost the swing at 125 C
(0.13 V at code 15) or stopped at low codes.

## Decision
- **Cross-coupled NMOS pair on the stage's own tail: kept.** Without it the ring does
  not hold its swing: 0.001 to 0.17 V, and at 125 C the "frequencies" of 12 to 29 GHz are
  the decaying kick, not an oscillation. With it every code oscillates at every
  condition with 0.20 to 0.29 V single-ended, because the regenerating pair keeps each
  stage's gain above what a 4-stage ring needs when the triode load, near its threshold
  at low codes, gives little. At steady state the cross device on the low side conducts
  with the input device, so the whole tail current still flows through one load and the
  DC swing stays I * R_D (000_09eb028cc732efb4.txt, eq. 1). Sized 0.72/0.16 (about 0.4
  of the pair's W/L, as the 0.6/0.13 variant of the first runs): 1.0/0.13 latched.
- **VBP follows the code.** The replica loop holds the swing at every code, so the load's
  R is set by VBP to swing / I and the delay falls with the tail current: 5.3 to 5.8:1
  over the 16 codes at every condition above (an ideal resistor load would give almost
  none, R C being fixed). A replica-bias cell for this stage needs the same DAC on the
  same code bits (issue 11, the replica-bias step: not drawn yet).
- **Switch in series with every tail finger, at its source, sized as the finger
  (0.32/0.13).** Against ideal switches it costs 8 to 11 % of the tail current at the
  same VBN (code 15: 50.6 against 55.1 uA typical 27 C, 45.2 against 50.7 uA slow
  -40 C) and 6 to 9 % of the frequency; the tuning ratio and the swing do not move
  (5.41 against 5.35, 0.281 against 0.280 V). The loss is the same in every finger (one
  finger and one switch per stack, u1 the same finger twice as long), so the DAC's
  weights stay binary; with the switch at the source, gate at VDD, it needs no level
  shifting and no complementary code bits. Unlike the two-level stacks of
  reports/headroom.md, the stage has one pair level: the switch costs tens of mV of the
  tail's V_DS, not the lower pair's.
- **Base finger: one 0.32/1.0 finger (2 units, 5.4 to 6.2 uA) always on,** its switch on
  VDD so it matches the others: code 0 oscillates at 0.30 to 0.37 GHz.
- **Unit: 1/16 of the buffer's tail.** VBN is the row's (the buffer's mirror, tail 2.56 um
  at L 1.0 for 50 uA): a 0.32 um finger at L 1.0 is 1/8 of it, 2 units; D1 is one such
  finger, D2 two, D3 four; D0's one unit is the same finger at L 2.0 (a 0.16 um finger
  would be a dogbone of another width). Code 15: base 2 + 15 units = 17/16 of the
  buffer's 50 uA (the measured 50.6 uA includes the switches' loss).
