* mcml_latch_pmos_1: MCML D latch, transparent while CLK_P is high, two-level series
* gating, triode sg13_lv_pmos loads. Written by hand from the circuit; sizes as
* mcml/stage/series.py draws the two-level cells (I_SS 50 uA, swing 0.35 V, NM 0.10 V),
* the hold pair LATCH_HOLD_UNITS (3) x the ng=2 unit.
.SUBCKT mcml_latch_pmos_1 D_P D_N CLK_P CLK_N Q_P Q_N VBN VBP VDD VSS
* lower pair on the clock: CLK_P steers the tail current to XT (track), CLK_N to XH (hold)
MN1 XT CLK_P CS VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN2 XH CLK_N CS VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
* tracking pair on XT: D_P pulls Q_N down (Q = 1)
MN3 Q_N D_P XT VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN4 Q_P D_N XT VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
* hold pair on XH, cross-coupled: Q_P high keeps Q_N down; 3x (six 0.7 um fingers) so
* that the off clock device leaks less into the tracking pair while the latch holds
MN5 Q_N Q_P XH VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
MN6 Q_P Q_N XH VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
* tail current source: two halves in parallel
MN7 CS VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN8 CS VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
* triode PMOS loads
MP1 Q_N VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
MP2 Q_P VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
.ENDS
