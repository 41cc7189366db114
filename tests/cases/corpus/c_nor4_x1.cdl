* c_nor4_x1: 4-input NOR, Y = !(A | B | C | D). Unit drive: parallel NMOS 0.74u, 4-high PMOS
* stack 4 x 1.48u = 5.92u per device (left to the row's finger split). A wide, slow-rising
* gate; where area matters a NOR2 tree is the better choice, but the cell is kept complete.
.SUBCKT c_nor4_x1 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN1 Y B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN2 Y C VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN3 Y D VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 p1 D VDD VDD sg13_hv_pmos w=5.92u l=0.45u
MP1 p2 C p1 VDD sg13_hv_pmos w=5.92u l=0.45u
MP2 p3 B p2 VDD sg13_hv_pmos w=5.92u l=0.45u
MP3 Y A p3 VDD sg13_hv_pmos w=5.92u l=0.45u
.ENDS
