* clatchet_fill_x1
.SUBCKT clatchet_fill_x1 VDD VSS
.ENDS
