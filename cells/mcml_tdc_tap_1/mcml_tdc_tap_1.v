// One flash TDC tap: START runs through the delay stage (Z_P follows A_P; the logic model
// has no delay), the latch samples it: Q_P follows Z_P while STOP (CLK_P) is high and
// holds once it falls. D3..D0 set the stage's tail current; VBN, VBP, VDD, VSS are
// analog bias and supply pins.
module mcml_tdc_tap_1 (A_P, A_N, Z_P, Z_N, CLK_P, CLK_N, Q_P, Q_N, D0, D1, D2, D3,
                       VBN, VBP, VDD, VSS);
  input A_P, A_N, CLK_P, CLK_N, D0, D1, D2, D3;
  output Z_P, Z_N;
  output reg Q_P;
  output Q_N;
  inout VBN, VBP, VDD, VSS;
  assign Z_P = A_P;
  assign Z_N = A_N;
  always @(CLK_P or Z_P)
    if (CLK_P) Q_P <= Z_P;
  assign Q_N = ~Q_P;
endmodule
