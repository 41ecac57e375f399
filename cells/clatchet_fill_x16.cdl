* clatchet_fill_x16
.SUBCKT clatchet_fill_x16 VDD VSS
MN0 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN1 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN3 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN4 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN5 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN6 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN7 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN8 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN9 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN10 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN11 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN12 VSS VDD VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
MP1 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
MP2 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
MP3 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
MP4 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
MP5 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
MP6 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
MP7 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
MP8 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
MP9 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
MP10 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
MP11 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
MP12 VDD VSS VDD VDD sg13_lv_pmos W=1.10u L=0.13u
.ENDS
