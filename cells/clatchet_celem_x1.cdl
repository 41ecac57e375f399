* clatchet_celem_x1
* Static C-element: the inverting stack drives s, the output inverter drives Y,
* and the narrow keeper inverter holds s from Y while A and B differ.
.SUBCKT clatchet_celem_x1 A B Y VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN1 s B n1 VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 p1 A VDD VDD sg13_lv_pmos W=1.11u L=0.13u
MP1 s B p1 VDD sg13_lv_pmos W=1.11u L=0.13u
MN2 s Y VSS VSS sg13_lv_nmos W=0.15u L=0.13u
MP2 s Y VDD VDD sg13_lv_pmos W=0.225u L=0.13u
MN3 Y s VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP3 Y s VDD VDD sg13_lv_pmos W=1.11u L=0.13u
.ENDS
