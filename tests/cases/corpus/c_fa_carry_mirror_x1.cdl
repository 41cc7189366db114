* c_fa_carry_mirror_x1: the carry stage of the 28-transistor mirror full adder, with its
* output inverter. con = !maj(A, B, CI): pull-down A-B in parallel with CI-(A || B), and the
* pull-up the same network in PMOS (a mirror, valid because majority is self-dual). con is
* a cell output too, for the sum stage (c_fa_sum_mirror_x1). NMOS 1.48u and PMOS 2.96u
* (2-high paths); output inverter 0.74u / 1.48u.
.SUBCKT c_fa_carry_mirror_x1 CO CON A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O CON:O VDD:P VSS:G
MN0 CON A n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN1 n1 B VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 CON CI n2 VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 n2 A VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 n2 B VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP0 CON A p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MP1 p1 B VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP2 CON CI p2 VDD sg13_hv_pmos w=2.96u l=0.45u
MP3 p2 A VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP4 p2 B VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MN5 CO CON VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP5 CO CON VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
