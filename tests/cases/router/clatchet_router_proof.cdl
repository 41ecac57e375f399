* clatchet_router_proof
* Test-only row of the cell router: an inner-tied C-element drives two inverters
* in turn, a transmission gate passes the second one's output to a second
* C-element, whose B input is also the switch's EN.
.SUBCKT clatchet_router_proof A B EN ENB Y VDD VSS
* first C-element, n1 = !A while A = B
MN0 a1 A VSS VSS sg13_lv_nmos W=0.44u L=0.13u
MN1 n1 B a1 VSS sg13_lv_nmos W=0.44u L=0.13u
MP0 b1 A VDD VDD sg13_lv_pmos W=0.66u L=0.13u
MP1 n1 B b1 VDD sg13_lv_pmos W=0.66u L=0.13u
* two inverters
MN2 n2 n1 VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP2 n2 n1 VDD VDD sg13_lv_pmos W=0.45u L=0.13u
MN3 n4 n2 VSS VSS sg13_lv_nmos W=0.3u L=0.13u
MP3 n4 n2 VDD VDD sg13_lv_pmos W=0.45u L=0.13u
* switch from n4 to n3
MN4 n4 EN n3 VSS sg13_lv_nmos W=0.3u L=0.13u
MP4 n4 ENB n3 VDD sg13_lv_pmos W=0.3u L=0.13u
* second C-element, Y = !n3 while n3 = EN
MN5 a5 n3 VSS VSS sg13_lv_nmos W=0.44u L=0.13u
MN6 Y EN a5 VSS sg13_lv_nmos W=0.44u L=0.13u
MP5 b5 n3 VDD VDD sg13_lv_pmos W=0.66u L=0.13u
MP6 Y EN b5 VDD sg13_lv_pmos W=0.66u L=0.13u
.ENDS
