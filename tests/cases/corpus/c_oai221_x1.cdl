* c_oai221_x1: OR-AND-invert, Y = !((A1 | A2) & (B1 | B2) & C). Unit drive: NMOS C -
* (B1 || B2) - (A1 || A2), 3-high, 2.22u; PMOS stacks A1-A2 and B1-B2 2.96u, C 1.48u.
.SUBCKT c_oai221_x1 Y A1 A2 B1 B2 C VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C:I Y:O VDD:P VSS:G
MN0 Y C n1 VSS sg13_hv_nmos w=2.22u l=0.45u
MN1 n1 B1 n2 VSS sg13_hv_nmos w=2.22u l=0.45u
MN2 n1 B2 n2 VSS sg13_hv_nmos w=2.22u l=0.45u
MN3 n2 A1 VSS VSS sg13_hv_nmos w=2.22u l=0.45u
MN4 n2 A2 VSS VSS sg13_hv_nmos w=2.22u l=0.45u
MP0 p1 A1 VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP1 Y A2 p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MP2 p2 B1 VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP3 Y B2 p2 VDD sg13_hv_pmos w=2.96u l=0.45u
MP4 Y C VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
