* c_ndom_or2_u: unfooted n-domino OR2, Y = A | B during evaluate; A and B low while CLK is low.
* Single-device paths of 0.50u; precharge 1.0u; keeper 0.30u (K = 0.23); output inverter
* 0.50u / 1.48u.
.SUBCKT c_ndom_or2_u Y A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:P VSS:G
*.DYNAMIC dn
MP0 dn CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MPK dn Y VDD VDD sg13_hv_pmos w=0.30u l=0.45u
MN0 dn A VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN1 dn B VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN2 Y dn VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP1 Y dn VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
