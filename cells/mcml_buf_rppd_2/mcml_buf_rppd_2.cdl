* mcml_buf_rppd_2: MCML buffer, rppd poly resistor loads, drive 2 (I_SS 100 uA). Written by
* hand from the intended sizes: mcml/sizing.py on the datasheet targets (pair W from eq. 12
* doubles with I_SS; R_D = swing / I_SS halves, so the rppd strip is about half as long,
* labs/lab2/res_fit.yaml, eq. 14), fingers as mcml/stage/sizes.py places them.
* If the sizes change, edit this file by hand (LVS is the check).
.SUBCKT mcml_buf_rppd_2 A_P A_N Z_P Z_N VBN VBP VDD VSS
* differential pair, one ng=4 device per side: A_P pulls Z_N down, so Z_P follows A_P
MN1 Z_N A_P S VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN2 Z_P A_N S VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
* tail current source: four ng=2 halves in parallel
MN3 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
MN4 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
MN5 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
MN6 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1u ng=2
* rppd loads R_D = 0.35 V / 100 uA = 3.5 kohm, in the NWell, third pin VDD
R1 Z_N VDD VDD rppd w=0.5u l=6.26u
R2 VDD Z_P VDD rppd w=0.5u l=6.26u
.ENDS
