* c_nand2_x2: 2-input NAND, Y = !(A & B), twice the unit drive. The 2-high NMOS stack would
* want 2 x 1.48u; each device is two fingers of 1.46u (w=2.92u ng=2), the widest NMOS
* finger the row holds, 1.4 % under the ideal. PMOS 2 x 1.48u, two fingers each.
.SUBCKT c_nand2_x2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MN0 Y A n1 VSS sg13_hv_nmos w=2.92u l=0.45u ng=2
MN1 n1 B VSS VSS sg13_hv_nmos w=2.92u l=0.45u ng=2
MP0 Y A VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP1 Y B VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
.ENDS
