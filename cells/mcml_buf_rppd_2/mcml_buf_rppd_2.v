// MCML buffer with resistor loads, differential: Z_P follows A_P, Z_N is its complement.
// VBN, VBP, VDD, VSS are analog bias and supply pins with no logic role (VBP is unused
// inside the cell: its track only passes through).
module mcml_buf_rppd_2 (A_P, A_N, Z_P, Z_N, VBN, VBP, VDD, VSS);
  input A_P, A_N;
  output Z_P, Z_N;
  inout VBN, VBP, VDD, VSS;
  assign Z_P = A_P;
  assign Z_N = A_N;
endmodule
