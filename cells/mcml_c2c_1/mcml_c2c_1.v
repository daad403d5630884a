// CML-to-CMOS converter: Z (full-swing CMOS) follows the differential input A (A_P high,
// A_N low: Z = 1). VBN, VBP, VDD, VSS are bias and supply pins with no logic role.
module mcml_c2c_1 (A_P, A_N, Z, VBN, VBP, VDD, VSS);
  input A_P, A_N;
  output Z;
  inout VBN, VBP, VDD, VSS;
  assign Z = A_P;
endmodule
