* clatchet_fill_x16
.SUBCKT clatchet_fill_x16 VDD VSS
.ENDS
