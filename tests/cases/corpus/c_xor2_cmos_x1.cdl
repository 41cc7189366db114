* c_xor2_cmos_x1: exclusive OR, Y = A ^ B, 12-transistor complementary gate with its own input
* inverters (an = !A, bn = !B). Pull-down (A & B) | (an & bn), i.e. low when A == B; pull-up
* its dual (A || B) in series with (an || bn). Unit drive: 2-high paths, NMOS 1.48u, PMOS
* 2.96u; input inverters 0.74u / 1.48u.
.SUBCKT c_xor2_cmos_x1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MN0 an A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 an A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN1 bn B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP1 bn B VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN2 Y A n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 n1 B VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 Y an n2 VSS sg13_hv_nmos w=1.48u l=0.45u
MN5 n2 bn VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP2 p1 A VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP3 p1 B VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP4 Y an p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MP5 Y bn p1 VDD sg13_hv_pmos w=2.96u l=0.45u
.ENDS
