.SUBCKT buf_x1 Y A VDD VSS
X0 Y A VDD VSS inv_x9
.ENDS
