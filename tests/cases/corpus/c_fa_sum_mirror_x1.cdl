* c_fa_sum_mirror_x1: the sum stage of the 28-transistor mirror full adder, with its output
* inverter. CON is the carry stage's !maj(A, B, CI). sn = !S: pull-down CON-(A || B || CI)
* in parallel with A-B-CI; the pull-up the same network in PMOS (the function
* CON & (A | B | CI) | A & B & CI is self-dual, so the mirror is complementary for every
* input). NMOS 3-high stack 2.22u, 2-high path 1.48u; PMOS 4.44u and 2.96u likewise.
* Output inverter 0.74u / 1.48u.
.SUBCKT c_fa_sum_mirror_x1 S A B CI CON VDD VSS
*.PININFO A:I B:I CI:I CON:I S:O VDD:P VSS:G
MN0 sn CON n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN1 n1 A VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 n1 B VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 n1 CI VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 sn A n2 VSS sg13_hv_nmos w=2.22u l=0.45u
MN5 n2 B n3 VSS sg13_hv_nmos w=2.22u l=0.45u
MN6 n3 CI VSS VSS sg13_hv_nmos w=2.22u l=0.45u
MP0 sn CON p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MP1 p1 A VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP2 p1 B VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP3 p1 CI VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP4 sn A p2 VDD sg13_hv_pmos w=4.44u l=0.45u
MP5 p2 B p3 VDD sg13_hv_pmos w=4.44u l=0.45u
MP6 p3 CI VDD VDD sg13_hv_pmos w=4.44u l=0.45u
MN7 S sn VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP7 S sn VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
