* clatchet_fill_x4
.SUBCKT clatchet_fill_x4 VDD VSS
MN0 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN1 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
MP1 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
.ENDS
