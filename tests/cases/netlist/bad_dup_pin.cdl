.SUBCKT inv_x1 Y A A VDD VSS
.ENDS
