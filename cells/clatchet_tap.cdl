* clatchet_tap
.SUBCKT clatchet_tap VDD VSS
.ENDS
