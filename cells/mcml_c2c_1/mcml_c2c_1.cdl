* mcml_c2c_1: CML-to-CMOS converter. Written by hand from the circuit: the MCML buffer's
* input stage (pair and tail as mcml_buf_pmos_1: I_SS 50 uA on VBN) with a PMOS current
* mirror for load (MP1 diode on XN, MP2 mirrors it into Y: Y follows A_P), then two CMOS
* inverters (Y -> YB -> Z), and two feeders from VDD into the common source S, both
* gated by Y (MN7, NMOS: on while Y is high; MP7, PMOS: on while Y is low), which hold S
* up so the tail stays in saturation in either input state. VBP is the row's track,
* carried through and unused.
* Sizes as mcml/stage/sizes.py draws them; if they change, edit this file by hand.
.SUBCKT mcml_c2c_1 A_P A_N Z VBN VBP VDD VSS
* differential pair: A_P pulls XN down, A_N pulls Y down
MN1 XN A_P S VSS sg13_lv_nmos W=1.44u L=0.13u ng=2
MN2 Y A_N S VSS sg13_lv_nmos W=1.44u L=0.13u ng=2
* tail current source: two halves in parallel
MN3 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
MN4 S VBN VSS VSS sg13_lv_nmos W=1.28u L=1.0u ng=2
* current-mirror load: MP1 diode-connected on XN, MP2 copies its current into Y (MP1
* narrower: MP2 copies it scaled up)
MP1 XN XN VDD VDD sg13_lv_pmos W=0.7u L=0.13u ng=1
MP2 Y XN VDD VDD sg13_lv_pmos W=0.95u L=0.13u ng=1
* first inverter: Y -> YB
MN5 YB Y VSS VSS sg13_lv_nmos W=0.44u L=0.13u ng=1
MP3 YB Y VDD VDD sg13_lv_pmos W=1.0u L=0.13u ng=1
* output inverter: YB -> Z
MN6 Z YB VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
MP4 Z YB VDD VDD sg13_lv_pmos W=1.0u L=0.13u ng=1
* feeders from VDD into S, gated by Y
MN7 VDD Y S VSS sg13_lv_nmos W=0.4u L=0.13u ng=1
MP7 S Y VDD VDD sg13_lv_pmos W=0.8u L=0.13u ng=1
.ENDS
