* mcml_xnor2_pmos_1: MCML XNOR2 (Z = !(A ^ B)), two-level series gating, triode
* sg13_lv_pmos loads. Written by hand from the circuit; sizes as mcml/stage/series.py
* draws them from mcml/sizing.py (I_SS 50 uA, swing 0.35 V, NM 0.10 V).
* Lower pair twice the buffer's pair, upper pairs three times (levels=2, DIRECT_UPPER_UNITS
* in mcml/stage/sizes.py; reports/headroom.md).
.SUBCKT mcml_xnor2_pmos_1 A_P A_N B_P B_N Z_P Z_N VBN VBP VDD VSS
* lower devices: B_P steers the tail current to X1, B_N to X2
MN1 X1 B_P S VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN2 X2 B_N S VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
* upper pair on X1 (B = 1, Z = A): A_P pulls Z_N down
MN3 Z_N A_P X1 VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
MN4 Z_P A_N X1 VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
* upper pair on X2 (B = 0, Z = !A): A_P pulls Z_P down
MN5 Z_P A_P X2 VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
MN6 Z_N A_N X2 VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
* tail current source: two halves in parallel
MN7 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN8 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
* triode PMOS loads
MP1 Z_N VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
MP2 Z_P VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
.ENDS
