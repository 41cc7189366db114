* c_oai211_x1: OR-AND-invert, Y = !((A1 | A2) & B & C). Unit drive: NMOS C - B - (A1 || A2),
* 3-high, 2.22u per device as two fingers; PMOS A1-A2 stack 2.96u, B and C 1.48u.
.SUBCKT c_oai211_x1 Y A1 A2 B C VDD VSS
*.PININFO A1:I A2:I B:I C:I Y:O VDD:P VSS:G
MN0 Y C n1 VSS sg13_hv_nmos w=2.22u l=0.45u ng=2
MN1 n1 B n2 VSS sg13_hv_nmos w=2.22u l=0.45u ng=2
MN2 n2 A1 VSS VSS sg13_hv_nmos w=2.22u l=0.45u ng=2
MN3 n2 A2 VSS VSS sg13_hv_nmos w=2.22u l=0.45u ng=2
MP0 p1 A1 VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP1 Y A2 p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MP2 Y B VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP3 Y C VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
