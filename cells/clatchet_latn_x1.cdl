* clatchet_latn_x1
* Transmission-gate latch, Q = D while CK = 0. The storage node is s: the switch
* passes D to s while CK is low, and the clocked inverter holds s from sb while
* CK is high. sb drives the output inverter.
.SUBCKT clatchet_latn_x1 D CK Q VDD VSS
* clock inverter
MN0 ckb CK VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP0 ckb CK VDD VDD sg13_lv_pmos W=0.45u L=0.13u
* input switch, on while CK is low
MN1 D ckb s VSS sg13_lv_nmos W=0.3u L=0.13u
MP1 D CK s VDD sg13_lv_pmos W=0.3u L=0.13u
* feedback clocked inverter, on while CK is high
MN2 n2 CK VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MN3 s sb n2 VSS sg13_lv_nmos W=0.3u L=0.13u
MP2 p2 ckb VDD VDD sg13_lv_pmos W=0.45u L=0.13u
MP3 s sb p2 VDD sg13_lv_pmos W=0.45u L=0.13u
* storage inverter and output inverter
MN4 sb s VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP4 sb s VDD VDD sg13_lv_pmos W=0.45u L=0.13u
MN5 Q sb VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP5 Q sb VDD VDD sg13_lv_pmos W=1.11u L=0.13u
.ENDS
