* clatchet_fill_x4
.SUBCKT clatchet_fill_x4 VDD VSS
.ENDS
