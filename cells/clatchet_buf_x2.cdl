* clatchet_buf_x2
* An inverter of one unit driving an inverter of two units; n1 joins them
.SUBCKT clatchet_buf_x2 A Y VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos W=1.11u L=0.13u
MN1 Y n1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 Y n1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 Y n1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u
MP2 Y n1 VDD VDD sg13_lv_pmos W=1.11u L=0.13u
.ENDS
