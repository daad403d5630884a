// 4-stage ring DCO (behavioural): Z_P/Z_N oscillate at the frequency the code D3..D0 sets.
// Code-to-frequency from the measured table (reports/lab4.md, make lab4-table): it rises
// monotonically with the code, about f0 * (2 + code) / 2 with f0 the code-0 frequency
// (base finger 2 units plus D weighted 1, 2, 4, 8: f follows the tail current).
// F0_PS is the half period at code 0 in ps (typical 27 C); a simulation model only.
`timescale 1ps/1ps
module mcml_dco4_1 (Z_P, Z_N, D0, D1, D2, D3, VBN, VBP, VDD, VSS);
  output reg Z_P;
  output Z_N;
  input D0, D1, D2, D3;
  inout VBN, VBP, VDD, VSS;
  parameter real HALF_PERIOD_CODE0_PS = 1400.0;
  wire [3:0] code = {D3, D2, D1, D0};
  assign Z_N = ~Z_P;
  initial Z_P = 1'b0;
  always #(HALF_PERIOD_CODE0_PS * 2.0 / (2.0 + code)) Z_P = ~Z_P;
endmodule
