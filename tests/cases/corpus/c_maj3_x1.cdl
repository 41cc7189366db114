* c_maj3_x1: 3-input majority (full-adder carry), Y = (A & B) | (C & (A | B)), as a
* complementary gate with an output inverter. Pull-down of yn: A-B in parallel with
* C-(A || B); pull-up its series-parallel dual: (A || B) in series with (C || A-B).
* NMOS 1.48u (2-high paths); PMOS 2.96u throughout (the 3-high path through A-B has the
* parallel pair below it, which conducts together whenever that path does). Output
* inverter 0.74u / 1.48u.
.SUBCKT c_maj3_x1 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:P VSS:G
MN0 yn A n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN1 n1 B VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 yn C n2 VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 n2 A VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 n2 B VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP0 p1 A VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP1 p1 B VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP2 yn C p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MP3 yn A p2 VDD sg13_hv_pmos w=2.96u l=0.45u
MP4 p2 B p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MN5 Y yn VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP5 Y yn VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
