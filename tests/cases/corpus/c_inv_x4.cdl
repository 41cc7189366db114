* c_inv_x4: inverter, Y = !A, four times the unit drive: NMOS 4 x 0.74u, PMOS 4 x 1.48u fingers.
.SUBCKT c_inv_x4 Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos w=2.96u l=0.45u ng=4
MP0 Y A VDD VDD sg13_hv_pmos w=5.92u l=0.45u ng=4
.ENDS
