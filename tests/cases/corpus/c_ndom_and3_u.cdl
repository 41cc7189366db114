* c_ndom_and3_u: unfooted n-domino AND3, Y = A & B & C during evaluate; A, B, C low while CLK
* is low. 3-high path, 3 x 0.50u = 1.50u per device (just over one NMOS finger of the row,
* left to its split). Precharge 1.0u; keeper 0.30u (K = 0.23); output inverter 0.50u / 1.48u.
.SUBCKT c_ndom_and3_u Y A B C CLK VDD VSS
*.PININFO A:I B:I C:I CLK:I Y:O VDD:P VSS:G
*.DYNAMIC dn
MP0 dn CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MPK dn Y VDD VDD sg13_hv_pmos w=0.30u l=0.45u
MN0 dn A n1 VSS sg13_hv_nmos w=1.50u l=0.45u
MN1 n1 B n2 VSS sg13_hv_nmos w=1.50u l=0.45u
MN2 n2 C VSS VSS sg13_hv_nmos w=1.50u l=0.45u
MN3 Y dn VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP1 Y dn VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
