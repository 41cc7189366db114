* c_tspc_dff_x1: positive-edge TSPC D flip-flop, Q = D at the rising edge of CLK. Three
* stages and an output inverter: a p-stage (s1 = !D while CLK is low), an n-stage
* precharged while CLK is low that evaluates s2 = !s1 = D at the rising edge, and an
* n-stage that gives qb = !s2 while CLK is high and holds while it is low.
* Sizing: p-stage PMOS 2-high 2.96u, its NMOS 0.74u; precharge PMOS 1.48u and the
* evaluate stack 2-high 1.48u; the third stage's PMOS 1.48u and its NMOS stack 1.0u, below
* the second stage's, so that s2 discharges ahead of qb at the rising edge and the dip on
* qb stays small; output inverter 0.74u / 1.48u.
.SUBCKT c_tspc_dff_x1 Q D CLK VDD VSS
*.PININFO D:I CLK:I Q:O VDD:P VSS:G
*.DYNAMIC s1 s2 qb
MP0 p1 D VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP1 s1 CLK p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MN0 s1 D VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 s2 CLK VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN1 s2 s1 n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 n1 CLK VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP3 qb s2 VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN3 qb CLK n2 VSS sg13_hv_nmos w=1.0u l=0.45u
MN4 n2 s2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u
MN5 Q qb VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP4 Q qb VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
