* c_aoi22_x1: AND-OR-invert, Y = !((A1 & A2) | (B1 & B2)). Unit drive: NMOS pairs 2-high,
* 1.48u; PMOS (A1 || A2) in series with (B1 || B2), 2-high, 2.96u per device as two fingers.
.SUBCKT c_aoi22_x1 Y A1 A2 B1 B2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:P VSS:G
MN0 Y A1 n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN1 n1 A2 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 Y B1 n2 VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 n2 B2 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP0 p1 A1 VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP1 p1 A2 VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP2 Y B1 p1 VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP3 Y B2 p1 VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
.ENDS
