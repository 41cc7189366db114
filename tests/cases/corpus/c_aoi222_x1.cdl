* c_aoi222_x1: AND-OR-invert, Y = !((A1 & A2) | (B1 & B2) | (C1 & C2)). Unit drive: NMOS pairs
* 2-high, 1.48u; PMOS three parallel pairs in series, 3-high, 4.44u per device.
.SUBCKT c_aoi222_x1 Y A1 A2 B1 B2 C1 C2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C1:I C2:I Y:O VDD:P VSS:G
MN0 Y A1 n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN1 n1 A2 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 Y B1 n2 VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 n2 B2 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 Y C1 n3 VSS sg13_hv_nmos w=1.48u l=0.45u
MN5 n3 C2 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP0 p1 A1 VDD VDD sg13_hv_pmos w=4.44u l=0.45u
MP1 p1 A2 VDD VDD sg13_hv_pmos w=4.44u l=0.45u
MP2 p2 B1 p1 VDD sg13_hv_pmos w=4.44u l=0.45u
MP3 p2 B2 p1 VDD sg13_hv_pmos w=4.44u l=0.45u
MP4 Y C1 p2 VDD sg13_hv_pmos w=4.44u l=0.45u
MP5 Y C2 p2 VDD sg13_hv_pmos w=4.44u l=0.45u
.ENDS
