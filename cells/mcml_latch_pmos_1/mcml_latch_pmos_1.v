// MCML D latch, differential: transparent while CLK_P is high (Q_P follows D_P), holds
// while it is low; Q_N is Q_P's complement. VBN, VBP, VDD, VSS have no logic role.
module mcml_latch_pmos_1 (D_P, D_N, CLK_P, CLK_N, Q_P, Q_N, VBN, VBP, VDD, VSS);
  input D_P, D_N, CLK_P, CLK_N;
  output reg Q_P;
  output Q_N;
  inout VBN, VBP, VDD, VSS;
  always @(CLK_P or D_P)
    if (CLK_P) Q_P <= D_P;
  assign Q_N = ~Q_P;
endmodule
