* clatchet_tiehi
* MN0 is a diode from n1 to VSS; MP0, the switch's PMOS with its gate on n1, stays off.
* MP1 drives H from VDD; MN1 beside it stays off while n1 is low.
.SUBCKT clatchet_tiehi H VDD VSS
MN0 n1 n1 VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP0 n1 n1 VSS VDD sg13_lv_pmos W=0.3u L=0.13u
MN1 H n1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 H n1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u
.ENDS
