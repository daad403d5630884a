* mcml_tdc_tap_1: one flash TDC tap. Written by hand from the circuit: the DCO delay stage
* (mcml_dco_stage_1, its own hand CDL) carries START from A to Z; its outputs are the
* latch's D (mcml_latch_pmos_1, its own hand CDL: Z_P on D_P, Z_N on D_N), which STOP
* clocks (CLK_P high: transparent; falling: holds). The code bits and bias lines are the
* stage's, the bias and supply shared.
.INCLUDE ../mcml_dco_stage_1/mcml_dco_stage_1.cdl
.INCLUDE ../mcml_latch_pmos_1/mcml_latch_pmos_1.cdl
.SUBCKT mcml_tdc_tap_1 A_P A_N Z_P Z_N CLK_P CLK_N Q_P Q_N D0 D1 D2 D3 VBN VBP VDD VSS
X1 A_P A_N Z_P Z_N D0 D1 D2 D3 VBN VBP VDD VSS mcml_dco_stage_1
X2 Z_P Z_N CLK_P CLK_N Q_P Q_N VBN VBP VDD VSS mcml_latch_pmos_1
.ENDS
