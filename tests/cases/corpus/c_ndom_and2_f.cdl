* c_ndom_and2_f: footed n-domino AND2, Y = A & B during evaluate (CLK high). DN is
* precharged high while CLK is low and exposed as a pin. Sizing for the corpus's domino
* cells: a k-high evaluate path gets k x 0.50u per device (here 3-high: A, B, footer, 1.50u,
* drawn as two 0.75u fingers); precharge PMOS 1.0u; PMOS keeper gated by Y 0.30u, keeper
* ratio K = (W/L)keeper / (2.6 (W/L)path) = 0.30 / (2.6 x 0.50) = 0.23; high-skew output
* inverter NMOS 0.50u / PMOS 1.48u (its falling edge happens in precharge).
.SUBCKT c_ndom_and2_f Y DN A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O DN:B VDD:P VSS:G
*.DYNAMIC DN
MP0 DN CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MPK DN Y VDD VDD sg13_hv_pmos w=0.30u l=0.45u
MN0 DN A n1 VSS sg13_hv_nmos w=1.50u l=0.45u ng=2
MN1 n1 B nf VSS sg13_hv_nmos w=1.50u l=0.45u ng=2
MN2 nf CLK VSS VSS sg13_hv_nmos w=1.50u l=0.45u ng=2
MN3 Y DN VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP1 Y DN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
