* clatchet_tielo
* MP0 is a diode from VDD to n1; MN0, the switch's NMOS with its gate on n1, stays off.
* MN1 drives L to VSS; MP1 beside it stays off while n1 is high.
.SUBCKT clatchet_tielo L VDD VSS
MP0 n1 n1 VDD VDD sg13_lv_pmos W=0.3u L=0.13u
MN0 n1 n1 VDD VSS sg13_lv_nmos W=0.3u L=0.13u
MN1 L n1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 L n1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u
.ENDS
