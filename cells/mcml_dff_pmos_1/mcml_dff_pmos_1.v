// MCML D flip-flop, differential: Q_P takes D_P on the rising edge of CLK_P and keeps it
// until the next; Q_N is Q_P's complement. VBN, VBP, VDD, VSS have no logic role.
module mcml_dff_pmos_1 (D_P, D_N, CLK_P, CLK_N, Q_P, Q_N, VBN, VBP, VDD, VSS);
  input D_P, D_N, CLK_P, CLK_N;
  output reg Q_P;
  output Q_N;
  inout VBN, VBP, VDD, VSS;
  always @(posedge CLK_P)
    Q_P <= D_P;
  assign Q_N = ~Q_P;
endmodule
