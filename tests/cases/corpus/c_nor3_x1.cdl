* c_nor3_x1: 3-input NOR, Y = !(A | B | C). Unit drive: parallel NMOS 0.74u, 3-high PMOS stack
* 3 x 1.48u = 4.44u per device, written as three 1.48u fingers.
.SUBCKT c_nor3_x1 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN1 Y B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN2 Y C VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 p1 C VDD VDD sg13_hv_pmos w=4.44u l=0.45u ng=3
MP1 p2 B p1 VDD sg13_hv_pmos w=4.44u l=0.45u ng=3
MP2 Y A p2 VDD sg13_hv_pmos w=4.44u l=0.45u ng=3
.ENDS
