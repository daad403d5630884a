* mcml_buf_rppd_1: MCML buffer, rppd poly resistor loads. Written by hand from the intended
* sizes (mcml/sizing.py on the targets in datasheet.yaml; the resistor length from
* labs/lab2/res_fit.yaml, eq. 14; fingers as mcml/stage/sizes.py draws them).
* If the sizes change, edit this file by hand (a test compares it with the PCell).
.SUBCKT mcml_buf_rppd_1 A_P A_N Z_P Z_N VBN VBP VDD VSS
* differential pair, one ng=2 group per side: A_P pulls Z_N down, so Z_P follows A_P
MN1 Z_N A_P S VSS sg13_lv_nmos W=1.44u L=0.13u ng=2
MN2 Z_P A_N S VSS sg13_lv_nmos W=1.44u L=0.13u ng=2
* tail current source: two halves in parallel
MN3 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
MN4 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
* rppd loads R_D = swing / I_SS = 7 kohm, drawn for the middle of R's spread over the graded
* conditions (mcml/stage/sizes.py _res_strip); they lie in the NWell, their third pin is VDD
R1 Z_N VDD VDD rppd w=0.5u l=12.775u
R2 VDD Z_P VDD rppd w=0.5u l=12.775u
.ENDS
