* c_oai22_x1: OR-AND-invert, Y = !((A1 | A2) & (B1 | B2)). Unit drive: NMOS two parallel pairs
* in series, 2-high, 1.48u; PMOS stacks A1-A2 and B1-B2, 2-high, 2.96u as two fingers each.
.SUBCKT c_oai22_x1 Y A1 A2 B1 B2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:P VSS:G
MN0 Y A1 n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN1 Y A2 n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 n1 B1 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 n1 B2 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP0 p1 A1 VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP1 Y A2 p1 VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP2 p2 B1 VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP3 Y B2 p2 VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
.ENDS
