* c_ndom_and3_f: footed n-domino AND3, Y = A & B & C during evaluate. 4-high path,
* 4 x 0.50u = 2.0u per device (left to the row's finger split). A secondary precharge PMOS
* (0.50u, gated by CLK) charges n1 as well, so that A rising with B or C low shares no
* charge from DN into n1. Precharge 1.0u; keeper 0.30u (K = 0.23); output inverter
* 0.50u / 1.48u.
.SUBCKT c_ndom_and3_f Y A B C CLK VDD VSS
*.PININFO A:I B:I C:I CLK:I Y:O VDD:P VSS:G
*.DYNAMIC dn
MP0 dn CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MPK dn Y VDD VDD sg13_hv_pmos w=0.30u l=0.45u
MP1 n1 CLK VDD VDD sg13_hv_pmos w=0.50u l=0.45u
MN0 dn A n1 VSS sg13_hv_nmos w=2.0u l=0.45u
MN1 n1 B n2 VSS sg13_hv_nmos w=2.0u l=0.45u
MN2 n2 C nf VSS sg13_hv_nmos w=2.0u l=0.45u
MN3 nf CLK VSS VSS sg13_hv_nmos w=2.0u l=0.45u
MN4 Y dn VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP2 Y dn VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
