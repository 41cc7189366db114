* c_ndom_or2_f: footed n-domino OR2, Y = A | B during evaluate; DN exposed as a pin. Inputs on
* 2-high paths, 2 x 0.50u = 1.0u; the footer is shared by both branches and drawn at twice
* that, 2.0u as two 1.0u fingers. Precharge 1.0u; keeper 0.30u (K = 0.30 / (2.6 x 0.67)
* = 0.17); output inverter 0.50u / 1.48u.
.SUBCKT c_ndom_or2_f Y DN A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O DN:B VDD:P VSS:G
*.DYNAMIC DN
MP0 DN CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MPK DN Y VDD VDD sg13_hv_pmos w=0.30u l=0.45u
MN0 DN A nf VSS sg13_hv_nmos w=1.0u l=0.45u
MN1 DN B nf VSS sg13_hv_nmos w=1.0u l=0.45u
MN2 nf CLK VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
MN3 Y DN VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP1 Y DN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
