* mcml_tdc8_1: flash TDC line of eight taps. Written by hand from the circuit: eight
* mcml_tdc_tap_1 (its own hand CDL), each tap's delayed START (Z) on the next tap's
* stage input (A); START enters tap 0, the chain ends on Z_P/Z_N of tap 7; STOP
* (CLK_P/CLK_N) clocks every latch; tap k's latch drives Qk_P/Qk_N (bit k of the
* thermometer code). Code bits and bias lines are shared.
.INCLUDE ../mcml_tdc_tap_1/mcml_tdc_tap_1.cdl
.SUBCKT mcml_tdc8_1 A_P A_N Z_P Z_N CLK_P CLK_N Q0_P Q0_N Q1_P Q1_N Q2_P Q2_N Q3_P Q3_N Q4_P Q4_N Q5_P Q5_N Q6_P Q6_N Q7_P Q7_N D0 D1 D2 D3 VBN VBP VDD VSS
X0 A_P A_N C1_P C1_N CLK_P CLK_N Q0_P Q0_N D0 D1 D2 D3 VBN VBP VDD VSS mcml_tdc_tap_1
X1 C1_P C1_N C2_P C2_N CLK_P CLK_N Q1_P Q1_N D0 D1 D2 D3 VBN VBP VDD VSS mcml_tdc_tap_1
X2 C2_P C2_N C3_P C3_N CLK_P CLK_N Q2_P Q2_N D0 D1 D2 D3 VBN VBP VDD VSS mcml_tdc_tap_1
X3 C3_P C3_N C4_P C4_N CLK_P CLK_N Q3_P Q3_N D0 D1 D2 D3 VBN VBP VDD VSS mcml_tdc_tap_1
X4 C4_P C4_N C5_P C5_N CLK_P CLK_N Q4_P Q4_N D0 D1 D2 D3 VBN VBP VDD VSS mcml_tdc_tap_1
X5 C5_P C5_N C6_P C6_N CLK_P CLK_N Q5_P Q5_N D0 D1 D2 D3 VBN VBP VDD VSS mcml_tdc_tap_1
X6 C6_P C6_N C7_P C7_N CLK_P CLK_N Q6_P Q6_N D0 D1 D2 D3 VBN VBP VDD VSS mcml_tdc_tap_1
X7 C7_P C7_N Z_P Z_N CLK_P CLK_N Q7_P Q7_N D0 D1 D2 D3 VBN VBP VDD VSS mcml_tdc_tap_1
.ENDS
