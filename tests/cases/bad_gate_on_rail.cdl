* a gate tied straight to a rail: shtick asks for a tie cell instead
.SUBCKT rail_gate Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y VDD VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
