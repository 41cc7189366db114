* c_aoi221_x1: AND-OR-invert, Y = !((A1 & A2) | (B1 & B2) | C). Unit drive: NMOS pairs 1.48u,
* C 0.74u; PMOS (A1 || A2) - (B1 || B2) - C is 3-high, 4.44u per device as three 1.48u fingers.
.SUBCKT c_aoi221_x1 Y A1 A2 B1 B2 C VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C:I Y:O VDD:P VSS:G
MN0 Y A1 n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN1 n1 A2 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 Y B1 n2 VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 n2 B2 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 Y C VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 p1 A1 VDD VDD sg13_hv_pmos w=4.44u l=0.45u ng=3
MP1 p1 A2 VDD VDD sg13_hv_pmos w=4.44u l=0.45u ng=3
MP2 p2 B1 p1 VDD sg13_hv_pmos w=4.44u l=0.45u ng=3
MP3 p2 B2 p1 VDD sg13_hv_pmos w=4.44u l=0.45u ng=3
MP4 Y C p2 VDD sg13_hv_pmos w=4.44u l=0.45u ng=3
.ENDS
