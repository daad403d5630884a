* mcml_dff_pmos_1: MCML D flip-flop on the rising edge of CLK_P: a master latch that
* tracks while CLK_P is low and a slave latch that tracks while it is high, each two-level
* series gated (clock below, D and a cross-coupled hold pair above) with triode
* sg13_lv_pmos loads. Written by hand from the circuit; each latch sized as
* mcml_latch_pmos_1 (I_SS 50 uA, swing 0.35 V, NM 0.10 V, hold pair 3x).
.SUBCKT mcml_dff_pmos_1 D_P D_N CLK_P CLK_N Q_P Q_N VBN VBP VDD VSS
* --- master: tracks on CLK_N (CLK low), holds on CLK_P; outputs MQ_P/MQ_N
MN1 XTM CLK_N CSM VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN2 XHM CLK_P CSM VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN3 MQ_N D_P XTM VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN4 MQ_P D_N XTM VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN5 MQ_N MQ_P XHM VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
MN6 MQ_P MQ_N XHM VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
MN7 CSM VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN8 CSM VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MP1 MQ_N VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
MP2 MQ_P VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
* --- slave: tracks on CLK_P (CLK high), holds on CLK_N. Its D pair takes the master's
* outputs crossed: MQ_N high (master holds 0) pulls Q_P down, so Q follows the master.
MN9 XTS CLK_P CSS VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN10 XHS CLK_N CSS VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN11 Q_P MQ_N XTS VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN12 Q_N MQ_P XTS VSS sg13_lv_nmos W=2.8u L=0.13u ng=4
MN13 Q_P Q_N XHS VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
MN14 Q_N Q_P XHS VSS sg13_lv_nmos W=4.2u L=0.13u ng=6
MN15 CSS VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN16 CSS VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MP3 Q_P VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
MP4 Q_N VBP VDD VDD sg13_lv_pmos W=0.975u L=0.2u ng=1
.ENDS
