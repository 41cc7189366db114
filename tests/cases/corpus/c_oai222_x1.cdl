* c_oai222_x1: OR-AND-invert, Y = !((A1 | A2) & (B1 | B2) & (C1 | C2)). Unit drive: NMOS three
* parallel pairs in series, 3-high, 2.22u as two fingers; PMOS three 2-high stacks, 2.96u as
* two fingers.
.SUBCKT c_oai222_x1 Y A1 A2 B1 B2 C1 C2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C1:I C2:I Y:O VDD:P VSS:G
MN0 Y C1 n1 VSS sg13_hv_nmos w=2.22u l=0.45u ng=2
MN1 Y C2 n1 VSS sg13_hv_nmos w=2.22u l=0.45u ng=2
MN2 n1 B1 n2 VSS sg13_hv_nmos w=2.22u l=0.45u ng=2
MN3 n1 B2 n2 VSS sg13_hv_nmos w=2.22u l=0.45u ng=2
MN4 n2 A1 VSS VSS sg13_hv_nmos w=2.22u l=0.45u ng=2
MN5 n2 A2 VSS VSS sg13_hv_nmos w=2.22u l=0.45u ng=2
MP0 p1 A1 VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP1 Y A2 p1 VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP2 p2 B1 VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP3 Y B2 p2 VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP4 p3 C1 VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP5 Y C2 p3 VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
.ENDS
