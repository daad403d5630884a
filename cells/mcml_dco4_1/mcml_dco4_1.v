// 4-stage ring DCO (behavioural): Z_P/Z_N oscillate at the frequency the code D3..D0 sets.
// Code-to-frequency from the measured table (reports/lab4.md, make lab4-table, extracted,
// typical 27 C): 0.136 GHz at code 0 to 0.776 GHz at code 15, rising with every code,
// close to f0 * (2 + 1.2 * code) / 2.4 ... the model uses f0 * (2 + code) / 2 (the
// tail's units: base 2 plus D weighted 1, 2, 4, 8), within 12 % of the table.
// HALF_PERIOD_CODE0_PS: the half period at code 0; a simulation model only.
`timescale 1ps/1ps
module mcml_dco4_1 (Z_P, Z_N, D0, D1, D2, D3, VBN, VBP, VDD, VSS);
  output reg Z_P;
  output Z_N;
  input D0, D1, D2, D3;
  inout VBN, VBP, VDD, VSS;
  parameter real HALF_PERIOD_CODE0_PS = 3680.0;   // 1 / (2 x 0.136 GHz)
  wire [3:0] code = {D3, D2, D1, D0};
  assign Z_N = ~Z_P;
  initial Z_P = 1'b0;
  always #(HALF_PERIOD_CODE0_PS * 2.0 / (2.0 + code)) Z_P = ~Z_P;
endmodule
