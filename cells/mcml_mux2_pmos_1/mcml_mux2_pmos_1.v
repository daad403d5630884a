// MCML MUX2, differential: Z_P = S_P ? D1_P : D0_P, Z_N its complement.
// VBN, VBP, VDD, VSS are analog bias and supply pins with no logic role.
module mcml_mux2_pmos_1 (D0_P, D0_N, D1_P, D1_N, S_P, S_N, Z_P, Z_N, VBN, VBP, VDD, VSS);
  input D0_P, D0_N, D1_P, D1_N, S_P, S_N;
  output Z_P, Z_N;
  inout VBN, VBP, VDD, VSS;
  assign Z_P = S_P ? D1_P : D0_P;
  assign Z_N = S_P ? D1_N : D0_N;
endmodule
