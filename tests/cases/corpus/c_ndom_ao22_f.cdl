* c_ndom_ao22_f: footed n-domino AND-OR, Y = (A1 & A2) | (B1 & B2) during evaluate; DN exposed
* as a pin. Branches are 3-high, 3 x 0.50u = 1.50u per device as two fingers; the footer
* carries both branches when both are on and is 2.0u (two 1.0u fingers). Precharge 1.0u;
* keeper 0.30u (K = 0.23); output inverter 0.50u / 1.48u.
.SUBCKT c_ndom_ao22_f Y DN A1 A2 B1 B2 CLK VDD VSS
*.PININFO A1:I A2:I B1:I B2:I CLK:I Y:O DN:B VDD:P VSS:G
*.DYNAMIC DN
MP0 DN CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MPK DN Y VDD VDD sg13_hv_pmos w=0.30u l=0.45u
MN0 DN A1 n1 VSS sg13_hv_nmos w=1.50u l=0.45u ng=2
MN1 n1 A2 nf VSS sg13_hv_nmos w=1.50u l=0.45u ng=2
MN2 DN B1 n2 VSS sg13_hv_nmos w=1.50u l=0.45u ng=2
MN3 n2 B2 nf VSS sg13_hv_nmos w=1.50u l=0.45u ng=2
MN4 nf CLK VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
MN5 Y DN VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP1 Y DN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
