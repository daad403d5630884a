* mcml_dco_stage_1: DCO delay stage. Written by hand from the circuit (reports/lab4_circuit.md):
* the MCML buffer's differential pair and triode PMOS loads on VBP, a cross-coupled NMOS
* pair on the same common source S, and a tail DAC: every tail finger (L 1.0 on VBN) sits
* on its own NMOS switch (L 0.13) to VSS, joined through an uncontacted diffusion (net T*).
* The base finger's switch is on VDD (always on); D0 switches one finger twice as long
* (1 unit), D1 one finger (2 units), D2 two, D3 four. Sizes as mcml/stage/dco.py draws them;
* if they change, edit this file by hand.
.SUBCKT mcml_dco_stage_1 A_P A_N Z_P Z_N D0 D1 D2 D3 VBN VBP VDD VSS
* differential pair: A_P pulls Z_N down, so Z_P follows A_P
MN1 Z_N A_P S VSS sg13_lv_nmos W=1.44u L=0.13u ng=2
MN2 Z_P A_N S VSS sg13_lv_nmos W=1.44u L=0.13u ng=2
* cross-coupled pair: each output's high level holds the other one low
MN3 Z_N Z_P S VSS sg13_lv_nmos W=0.72u L=0.16u ng=1
MN4 Z_P Z_N S VSS sg13_lv_nmos W=0.72u L=0.16u ng=1
* tail DAC: tail finger on VBN, then its switch
MTB S VBN TB VSS sg13_lv_nmos W=0.32u L=1.0u ng=1
MSB TB VDD VSS VSS sg13_lv_nmos W=0.32u L=0.13u ng=1
MT0 S VBN T0 VSS sg13_lv_nmos W=0.32u L=2.0u ng=1
MS0 T0 D0 VSS VSS sg13_lv_nmos W=0.32u L=0.13u ng=1
MT1 S VBN T1 VSS sg13_lv_nmos W=0.32u L=1.0u ng=1
MS1 T1 D1 VSS VSS sg13_lv_nmos W=0.32u L=0.13u ng=1
MT2A S VBN T2A VSS sg13_lv_nmos W=0.32u L=1.0u ng=1
MS2A T2A D2 VSS VSS sg13_lv_nmos W=0.32u L=0.13u ng=1
MT2B S VBN T2B VSS sg13_lv_nmos W=0.32u L=1.0u ng=1
MS2B T2B D2 VSS VSS sg13_lv_nmos W=0.32u L=0.13u ng=1
MT3A S VBN T3A VSS sg13_lv_nmos W=0.32u L=1.0u ng=1
MS3A T3A D3 VSS VSS sg13_lv_nmos W=0.32u L=0.13u ng=1
MT3B S VBN T3B VSS sg13_lv_nmos W=0.32u L=1.0u ng=1
MS3B T3B D3 VSS VSS sg13_lv_nmos W=0.32u L=0.13u ng=1
MT3C S VBN T3C VSS sg13_lv_nmos W=0.32u L=1.0u ng=1
MS3C T3C D3 VSS VSS sg13_lv_nmos W=0.32u L=0.13u ng=1
MT3D S VBN T3D VSS sg13_lv_nmos W=0.32u L=1.0u ng=1
MS3D T3D D3 VSS VSS sg13_lv_nmos W=0.32u L=0.13u ng=1
* triode PMOS loads
MP1 Z_N VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
MP2 Z_P VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
.ENDS
