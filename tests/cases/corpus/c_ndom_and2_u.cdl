* c_ndom_and2_u: unfooted n-domino AND2, Y = A & B during evaluate. No footer: A and B must
* be low while CLK is low (they come from domino stages). 2-high path, 2 x 0.50u = 1.0u per
* device; precharge PMOS 1.0u; a weaker keeper than the footed cells' (0.30u at l=0.70u,
* K = (0.30/0.70) / (2.6 x 1.0/2/0.45) = 0.15) since its inputs are glitch-free domino
* outputs; high-skew output inverter 0.50u / 1.48u.
.SUBCKT c_ndom_and2_u Y A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:P VSS:G
*.DYNAMIC dn
MP0 dn CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MPK dn Y VDD VDD sg13_hv_pmos w=0.30u l=0.70u
MN0 dn A n1 VSS sg13_hv_nmos w=1.0u l=0.45u
MN1 n1 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u
MN2 Y dn VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP1 Y dn VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
