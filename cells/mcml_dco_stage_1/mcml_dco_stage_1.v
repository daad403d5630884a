// DCO delay stage, differential: Z_P follows A_P, Z_N is its complement. D3..D0 set the
// tail current (the base unit plus D weighted 1, 2, 4, 8 units) and so the stage delay;
// the logic model has no delay. VBN, VBP, VDD, VSS are analog bias and supply pins.
module mcml_dco_stage_1 (A_P, A_N, Z_P, Z_N, D0, D1, D2, D3, VBN, VBP, VDD, VSS);
  input A_P, A_N, D0, D1, D2, D3;
  output Z_P, Z_N;
  inout VBN, VBP, VDD, VSS;
  assign Z_P = A_P;
  assign Z_N = A_N;
endmodule
