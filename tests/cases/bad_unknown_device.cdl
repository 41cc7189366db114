* a netlist with a thin-oxide device, which the thick-oxide row does not build
.SUBCKT good_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
.SUBCKT bad_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
