* mcml_buf_pmos_4: MCML buffer, triode sg13_lv_pmos loads, drive 4 (I_SS 200 uA). Written
* by hand from the intended sizes: mcml/sizing.py on the datasheet targets (pair W from
* eq. 12 scales with I_SS, the load W_p scales as R_D falls, eqs. 1, 3-4), fingers as
* mcml/stage/sizes.py places them. If the sizes change, edit this file by hand.
.SUBCKT mcml_buf_pmos_4 A_P A_N Z_P Z_N VBN VBP VDD VSS
* differential pair, one ng=8 device per side (finger 0.70, as in drive 2): A_P pulls Z_N down, so Z_P follows A_P
MN1 Z_N A_P S VSS sg13_lv_nmos W=5.6u L=0.13u ng=8
MN2 Z_P A_N S VSS sg13_lv_nmos W=5.6u L=0.13u ng=8
* tail current source: eight ng=2 halves in parallel
MN3 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN4 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN5 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN6 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN7 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN8 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN9 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN10 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
* triode PMOS loads, four fingers each, beside the NMOS half
MP1 Z_N VBP VDD VDD sg13_lv_pmos W=3.98u L=0.2u ng=4
MP2 Z_P VBP VDD VDD sg13_lv_pmos W=3.98u L=0.2u ng=4
.ENDS
