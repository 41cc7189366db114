* c_ndom_oa22_f: footed n-domino OR-AND, Y = (A1 | A2) & (B1 | B2) during evaluate. Paths
* DN - (A1 || A2) - n1 - (B1 || B2) - footer are 3-high, 1.50u per device (left to the row's
* finger split). n1 joins four drains, so a secondary precharge PMOS (0.50u) charges it
* against charge sharing when A1 or A2 rises alone. Precharge 1.0u; keeper 0.30u (K = 0.23);
* output inverter 0.50u / 1.48u.
.SUBCKT c_ndom_oa22_f Y A1 A2 B1 B2 CLK VDD VSS
*.PININFO A1:I A2:I B1:I B2:I CLK:I Y:O VDD:P VSS:G
*.DYNAMIC dn
MP0 dn CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MPK dn Y VDD VDD sg13_hv_pmos w=0.30u l=0.45u
MP1 n1 CLK VDD VDD sg13_hv_pmos w=0.50u l=0.45u
MN0 dn A1 n1 VSS sg13_hv_nmos w=1.50u l=0.45u
MN1 dn A2 n1 VSS sg13_hv_nmos w=1.50u l=0.45u
MN2 n1 B1 nf VSS sg13_hv_nmos w=1.50u l=0.45u
MN3 n1 B2 nf VSS sg13_hv_nmos w=1.50u l=0.45u
MN4 nf CLK VSS VSS sg13_hv_nmos w=1.50u l=0.45u
MN5 Y dn VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP2 Y dn VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
