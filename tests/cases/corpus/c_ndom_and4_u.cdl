* c_ndom_and4_u: unfooted n-domino AND4, Y = A & B & C & D during evaluate; the inputs are low
* while CLK is low. 4-high path, 4 x 0.50u = 2.0u per device as two 1.0u fingers. A secondary
* precharge PMOS (0.50u) charges n1 against charge sharing. Precharge 1.0u; keeper 0.30u
* (K = 0.23); output inverter 0.50u / 1.48u.
.SUBCKT c_ndom_and4_u Y A B C D CLK VDD VSS
*.PININFO A:I B:I C:I D:I CLK:I Y:O VDD:P VSS:G
*.DYNAMIC dn
MP0 dn CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MPK dn Y VDD VDD sg13_hv_pmos w=0.30u l=0.45u
MP1 n1 CLK VDD VDD sg13_hv_pmos w=0.50u l=0.45u
MN0 dn A n1 VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
MN1 n1 B n2 VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
MN2 n2 C n3 VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
MN3 n3 D VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
MN4 Y dn VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP2 Y dn VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
