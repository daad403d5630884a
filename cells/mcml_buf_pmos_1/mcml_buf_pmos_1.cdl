* mcml_buf_pmos_1: MCML buffer, triode sg13_lv_pmos loads. Written by hand from the
* intended sizes (mcml/sizing.py on the targets in datasheet.yaml, fingers as drawn by
* mcml/stage/sizes.py); if the sizes change, edit this file by hand.
.SUBCKT mcml_buf_pmos_1 A_P A_N Z_P Z_N VBN VBP VDD VSS
* differential pair: A_P pulls Z_N down, so Z_P follows A_P
MN1 Z_N A_P S VSS sg13_lv_nmos W=1.44u L=0.13u ng=2
MN2 Z_P A_N S VSS sg13_lv_nmos W=1.44u L=0.13u ng=2
* tail current source: two halves in parallel
MN3 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN4 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
* triode PMOS loads
MP1 Z_N VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
MP2 Z_P VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
.ENDS
