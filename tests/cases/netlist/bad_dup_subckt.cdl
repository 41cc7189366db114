.SUBCKT fill_x1 VDD VSS
.ENDS
.SUBCKT fill_x1 VDD VSS
.ENDS
