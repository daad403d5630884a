// MCML XNOR2, differential: Z_P = ~(A_P ^ B_P), Z_N its complement.
// VBN, VBP, VDD, VSS are analog bias and supply pins with no logic role.
module mcml_xnor2_pmos_1 (A_P, A_N, B_P, B_N, Z_P, Z_N, VBN, VBP, VDD, VSS);
  input A_P, A_N, B_P, B_N;
  output Z_P, Z_N;
  inout VBN, VBP, VDD, VSS;
  assign Z_P = ~(A_P ^ B_P);
  assign Z_N = A_P ^ B_P;
endmodule
