* c_buf_x1: buffer, X = A, two inverters. Output stage at the unit drive (0.74u / 1.48u);
* the input stage is about half of it (0.40u / 0.80u) to keep the input load small, a
* fan-out of ~2 inside the cell.
.SUBCKT c_buf_x1 X A VDD VSS
*.PININFO A:I X:O VDD:P VSS:G
MN0 an A VSS VSS sg13_hv_nmos w=0.40u l=0.45u
MP0 an A VDD VDD sg13_hv_pmos w=0.80u l=0.45u
MN1 X an VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP1 X an VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
