* c_inv_x1: inverter, Y = !A. The corpus's unit drive: NMOS 0.74u, PMOS 1.48u (2x; with the
* hv mobility ratio of ~2.6 the rise is ~25 % slower than the fall, the usual area trade).
.SUBCKT c_inv_x1 Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
