.SUBCKT inv_x1 Y A VDD VSS
*.PININFO A:I Z:O
.ENDS
