* c_tspc_dffr_x1: positive-edge TSPC D flip-flop with asynchronous active-low reset: RN low
* forces Q low at once, whatever CLK does, and Q stays low after RN rises until the next
* rising edge. r = !RN (inverter). The second stage's precharge gets a PMOS on r in series
* and an NMOS on r to ground (s2 low, no fight), and the third stage a PMOS on RN in
* parallel with its pull-up (qb high; its NMOS stack is off since s2 is low). The p-stage
* needs no change: once s2 is low it stays low until the next precharge.
* Sizing: second-stage precharge stack 2-high 2.96u, reset NMOS 0.74u, reset PMOS on qb
* 1.48u; the rest as c_tspc_dff_x1.
.SUBCKT c_tspc_dffr_x1 Q D RN CLK VDD VSS
*.PININFO D:I RN:I CLK:I Q:O VDD:P VSS:G
*.DYNAMIC s1 s2 qb
MN0 r RN VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 r RN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP1 p1 D VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP2 s1 CLK p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MN1 s1 D VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP3 p2 CLK VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP4 s2 r p2 VDD sg13_hv_pmos w=2.96u l=0.45u
MN2 s2 s1 n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 n1 CLK VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 s2 r VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP5 qb s2 VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP6 qb RN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN5 qb CLK n2 VSS sg13_hv_nmos w=1.0u l=0.45u
MN6 n2 s2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u
MN7 Q qb VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP7 Q qb VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
