// Flash TDC line of eight taps: START (A) runs down the chain (each tap's Z is the next
// tap's A; the logic model has no delay, so every tap sees START at once); STOP (CLK_P)
// clocks every latch: Qk_P follows tap k's delayed START while CLK_P is high and holds
// once it falls (bit k of the thermometer code). D3..D0 set every stage's tail current.
module mcml_tdc8_1 (A_P, A_N, Z_P, Z_N, CLK_P, CLK_N,
                    Q0_P, Q0_N, Q1_P, Q1_N, Q2_P, Q2_N, Q3_P, Q3_N,
                    Q4_P, Q4_N, Q5_P, Q5_N, Q6_P, Q6_N, Q7_P, Q7_N,
                    D0, D1, D2, D3, VBN, VBP, VDD, VSS);
  input A_P, A_N, CLK_P, CLK_N, D0, D1, D2, D3;
  output Z_P, Z_N;
  output Q0_P, Q0_N, Q1_P, Q1_N, Q2_P, Q2_N, Q3_P, Q3_N;
  output Q4_P, Q4_N, Q5_P, Q5_N, Q6_P, Q6_N, Q7_P, Q7_N;
  inout VBN, VBP, VDD, VSS;
  wire [8:0] cp, cn;
  assign cp[0] = A_P;
  assign cn[0] = A_N;
  assign Z_P = cp[8];
  assign Z_N = cn[8];
  mcml_tdc_tap_1 t0 (cp[0], cn[0], cp[1], cn[1], CLK_P, CLK_N, Q0_P, Q0_N, D0, D1, D2, D3, VBN, VBP, VDD, VSS);
  mcml_tdc_tap_1 t1 (cp[1], cn[1], cp[2], cn[2], CLK_P, CLK_N, Q1_P, Q1_N, D0, D1, D2, D3, VBN, VBP, VDD, VSS);
  mcml_tdc_tap_1 t2 (cp[2], cn[2], cp[3], cn[3], CLK_P, CLK_N, Q2_P, Q2_N, D0, D1, D2, D3, VBN, VBP, VDD, VSS);
  mcml_tdc_tap_1 t3 (cp[3], cn[3], cp[4], cn[4], CLK_P, CLK_N, Q3_P, Q3_N, D0, D1, D2, D3, VBN, VBP, VDD, VSS);
  mcml_tdc_tap_1 t4 (cp[4], cn[4], cp[5], cn[5], CLK_P, CLK_N, Q4_P, Q4_N, D0, D1, D2, D3, VBN, VBP, VDD, VSS);
  mcml_tdc_tap_1 t5 (cp[5], cn[5], cp[6], cn[6], CLK_P, CLK_N, Q5_P, Q5_N, D0, D1, D2, D3, VBN, VBP, VDD, VSS);
  mcml_tdc_tap_1 t6 (cp[6], cn[6], cp[7], cn[7], CLK_P, CLK_N, Q6_P, Q6_N, D0, D1, D2, D3, VBN, VBP, VDD, VSS);
  mcml_tdc_tap_1 t7 (cp[7], cn[7], cp[8], cn[8], CLK_P, CLK_N, Q7_P, Q7_N, D0, D1, D2, D3, VBN, VBP, VDD, VSS);
endmodule
