* c_ndom_or3_u: unfooted n-domino OR3, Y = A | B | C during evaluate; inputs low while CLK is
* low. Single-device paths of 0.50u; keeper 0.40u against the leakage of three off inputs
* (K = 0.31); precharge 1.0u; output inverter 0.50u / 1.48u.
.SUBCKT c_ndom_or3_u Y A B C CLK VDD VSS
*.PININFO A:I B:I C:I CLK:I Y:O VDD:P VSS:G
*.DYNAMIC dn
MP0 dn CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MPK dn Y VDD VDD sg13_hv_pmos w=0.40u l=0.45u
MN0 dn A VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN1 dn B VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN2 dn C VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN3 Y dn VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP1 Y dn VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
