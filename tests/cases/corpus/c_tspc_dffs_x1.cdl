* c_tspc_dffs_x1: positive-edge TSPC D flip-flop with asynchronous active-low set: SN low
* forces Q high at once, whatever CLK does, and Q stays high after SN rises until the next
* rising edge. s = !SN (inverter). Each stage is forced without a fight: the p-stage
* becomes a clocked NOR of D and s (s1 low), the second stage gets a PMOS on SN in parallel
* with its precharge (s2 high; its pull-down is off since s1 is low), and the third stage
* an NMOS on s in parallel with its stack (qb low; its PMOS is off since s2 is high).
* Sizing: p-stage PMOS 3-high 4.44u as three fingers, NMOS 0.74u; the rest as
* c_tspc_dff_x1; set devices 1.48u (PMOS) and 0.74u (NMOS).
.SUBCKT c_tspc_dffs_x1 Q D SN CLK VDD VSS
*.PININFO D:I SN:I CLK:I Q:O VDD:P VSS:G
*.DYNAMIC s1 s2 qb
MN0 s SN VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 s SN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP1 p1 s VDD VDD sg13_hv_pmos w=4.44u l=0.45u ng=3
MP2 p2 D p1 VDD sg13_hv_pmos w=4.44u l=0.45u ng=3
MP3 s1 CLK p2 VDD sg13_hv_pmos w=4.44u l=0.45u ng=3
MN1 s1 D VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN2 s1 s VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP4 s2 CLK VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP5 s2 SN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN3 s2 s1 n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 n1 CLK VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP6 qb s2 VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN5 qb CLK n2 VSS sg13_hv_nmos w=1.0u l=0.45u
MN6 n2 s2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u
MN7 qb s VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN8 Q qb VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP7 Q qb VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
