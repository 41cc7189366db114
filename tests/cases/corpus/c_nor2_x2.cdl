* c_nor2_x2: 2-input NOR, Y = !(A | B), twice the unit drive. NMOS 2 x 0.74u (two fingers);
* the 2-high PMOS stack 2 x 2.96u = 5.92u per device, four fingers of 1.48u each (two fingers
* would be 2.96u, wider than a PMOS finger of the row).
.SUBCKT c_nor2_x2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2
MN1 Y B VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2
MP0 p1 A VDD VDD sg13_hv_pmos w=5.92u l=0.45u ng=4
MP1 Y B p1 VDD sg13_hv_pmos w=5.92u l=0.45u ng=4
.ENDS
