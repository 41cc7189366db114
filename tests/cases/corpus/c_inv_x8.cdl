* c_inv_x8: inverter, Y = !A, eight times the unit drive: NMOS 8 x 0.74u, PMOS 8 x 1.48u
* fingers (a clock or long-wire driver).
.SUBCKT c_inv_x8 Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos w=5.92u l=0.45u ng=8
MP0 Y A VDD VDD sg13_hv_pmos w=11.84u l=0.45u ng=8
.ENDS
