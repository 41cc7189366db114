* c_oai21_x1: OR-AND-invert, Y = !((A1 | A2) & B). Unit drive: NMOS (A1 || A2) in series with
* B, 2-high, 1.48u per device; PMOS A1-A2 stack 2.96u, B 1.48u.
.SUBCKT c_oai21_x1 Y A1 A2 B VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:P VSS:G
MN0 Y B n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN1 n1 A1 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 n1 A2 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP0 p1 A1 VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP1 Y A2 p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MP2 Y B VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
