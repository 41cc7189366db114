* c_xnor2_cmos_x1: exclusive NOR, Y = !(A ^ B), 12-transistor complementary gate with its own
* input inverters. Pull-down (A & bn) | (an & B), i.e. low when A != B; pull-up its dual
* (A || bn) in series with (an || B). Unit drive: NMOS 1.48u, PMOS 2.96u (2-high paths).
.SUBCKT c_xnor2_cmos_x1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MN0 an A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 an A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN1 bn B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP1 bn B VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN2 Y A n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 n1 bn VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 Y an n2 VSS sg13_hv_nmos w=1.48u l=0.45u
MN5 n2 B VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP2 p1 A VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP3 p1 bn VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP4 Y an p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MP5 Y B p1 VDD sg13_hv_pmos w=2.96u l=0.45u
.ENDS
