* mcml_buf_rppd_4: MCML buffer, rppd poly resistor loads, drive 4 (I_SS 200 uA). Written by
* hand from the intended sizes: mcml/sizing.py on the datasheet targets (pair W from eq. 12
* scales with I_SS; R_D = swing / I_SS is a quarter of drive 1's, so the rppd strip is
* about a quarter as long, labs/lab2/res_fit.yaml, eq. 14), fingers as mcml/stage/sizes.py
* places them. If the sizes change, edit this file by hand (LVS is the check).
.SUBCKT mcml_buf_rppd_4 A_P A_N Z_P Z_N VBN VBP VDD VSS
* differential pair, one ng=8 device per side: A_P pulls Z_N down, so Z_P follows A_P
MN1 Z_N A_P S VSS sg13_lv_nmos W=5.6u L=0.13u ng=8
MN2 Z_P A_N S VSS sg13_lv_nmos W=5.6u L=0.13u ng=8
* tail current source: eight ng=2 halves in parallel
MN3 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
MN4 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
MN5 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
MN6 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
MN7 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
MN8 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
MN9 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
MN10 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
* rppd loads R_D = 0.35 V / 200 uA = 1.75 kohm, in the NWell, third pin VDD
R1 Z_N VDD VDD rppd w=0.5u l=3.005u
R2 VDD Z_P VDD rppd w=0.5u l=3.005u
.ENDS
