* mcml_dco4_1: 4-stage differential ring DCO. Written by hand from the circuit: four
* delay stages (mcml_dco_stage_1, its own hand CDL) in a ring, stage k's outputs on stage
* k+1's inputs, the last stage's Z_P back onto the first stage's A_N and Z_N onto A_P
* (the crossed pair: the loop inverts once). The code bits and the bias lines are shared.
.INCLUDE ../mcml_dco_stage_1/mcml_dco_stage_1.cdl
.SUBCKT mcml_dco4_1 Z_P Z_N D0 D1 D2 D3 VBN VBP VDD VSS
X1 Z_N Z_P P1 N1 D0 D1 D2 D3 VBN VBP VDD VSS mcml_dco_stage_1
X2 P1 N1 P2 N2 D0 D1 D2 D3 VBN VBP VDD VSS mcml_dco_stage_1
X3 P2 N2 P3 N3 D0 D1 D2 D3 VBN VBP VDD VSS mcml_dco_stage_1
X4 P3 N3 Z_P Z_N D0 D1 D2 D3 VBN VBP VDD VSS mcml_dco_stage_1
.ENDS
