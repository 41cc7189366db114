* c_nand2_x1: 2-input NAND, Y = !(A & B). Sized for the unit inverter's drive: the 2-high
* NMOS stack 2 x 0.74u = 1.48u per device, the parallel PMOS 1.48u each.
.SUBCKT c_nand2_x1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MN0 Y A n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN1 n1 B VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP1 Y B VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
