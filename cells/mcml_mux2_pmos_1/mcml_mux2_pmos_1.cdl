* mcml_mux2_pmos_1: MCML MUX2 (Z = S ? D1 : D0), two-level series gating, triode
* sg13_lv_pmos loads. Written by hand from the circuit; sizes as mcml/stage/series.py
* draws the AND2 family (I_SS 50 uA, swing 0.35 V, NM 0.10 V).
* Lower pair twice the buffer's pair, upper pairs three times (levels=2, DIRECT_UPPER_UNITS
* in mcml/stage/sizes.py; reports/headroom.md).
.SUBCKT mcml_mux2_pmos_1 D0_P D0_N D1_P D1_N S_P S_N Z_P Z_N VBN VBP VDD VSS
* lower pair on the select: S_P steers the tail current to X1 (D1), S_N to X0 (D0)
MN1 X1 S_P CS VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN2 X0 S_N CS VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
* upper pair on X1: D1_P pulls Z_N down (Z = 1)
MN3 Z_N D1_P X1 VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
MN4 Z_P D1_N X1 VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
* upper pair on X0: D0_P pulls Z_N down (Z = 1)
MN5 Z_N D0_P X0 VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
MN6 Z_P D0_N X0 VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
* tail current source: two halves in parallel
MN7 CS VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN8 CS VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
* triode PMOS loads
MP1 Z_N VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
MP2 Z_P VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
.ENDS
