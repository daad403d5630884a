* mcml_and2_pmos_1: MCML AND2 (Z = A & B), two-level series gating, triode sg13_lv_pmos
* loads. Written by hand from the circuit; sizes as mcml/stage/series.py draws them from
* mcml/sizing.py (I_SS 50 uA, swing 0.35 V, NM 0.10 V). If the sizes change, edit by hand.
* Lower pair: twice the buffer's pair; upper pair: three times (levels=2, DIRECT_UPPER_UNITS
* in mcml/stage/sizes.py).
.SUBCKT mcml_and2_pmos_1 A_P A_N B_P B_N Z_P Z_N VBN VBP VDD VSS
* lower pair: B_P steers the tail current to X1, B_N to X2
MN1 X1 B_P S VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN2 Z_P B_N S VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
* upper pair on X1: A_P pulls Z_N down (Z = 1), A_N pulls Z_P down
MN3 Z_N A_P X1 VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
MN4 Z_P A_N X1 VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
* tail current source: two halves in parallel
MN5 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN6 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
* triode PMOS loads
MP1 Z_N VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
MP2 Z_P VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
.ENDS
