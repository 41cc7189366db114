.SUBCKT inv_x1 Y A VDD VSS
R0 Y A rppd w=0.5u l=2u
.ENDS
