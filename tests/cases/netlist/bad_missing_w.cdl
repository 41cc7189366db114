.SUBCKT inv_x1 Y A VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos l=0.45u
.ENDS
