* c_nor2_x1: 2-input NOR, Y = !(A | B). Unit drive: parallel NMOS 0.74u each, 2-high PMOS
* stack 2 x 1.48u = 2.96u per device (wider than one PMOS finger of the row).
.SUBCKT c_nor2_x1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN1 Y B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 p1 A VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP1 Y B p1 VDD sg13_hv_pmos w=2.96u l=0.45u
.ENDS
