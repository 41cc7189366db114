* c_tspc_latl_x1: negative TSPC latch (transparent while CLK is low), two clocked P-C2MOS
* stages: s1 = !D and s2 = !s1 = D while CLK is low. While CLK is high each stage's pull-up
* is cut; s1 can then only fall, which only turns the second stage's NMOS off, so s2 holds.
* Output inverters give QN = !s2 and Q = s2. Sizing: clocked PMOS stacks 2-high,
* 2.96u per device; stage NMOS 0.74u; output inverters 0.74u / 1.48u.
.SUBCKT c_tspc_latl_x1 Q QN D CLK VDD VSS
*.PININFO D:I CLK:I Q:O QN:O VDD:P VSS:G
*.DYNAMIC s1 s2
MP0 p1 D VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP1 s1 CLK p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MN0 s1 D VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 p2 s1 VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP3 s2 CLK p2 VDD sg13_hv_pmos w=2.96u l=0.45u
MN1 s2 s1 VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN2 QN s2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP4 QN s2 VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN3 Q QN VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP5 Q QN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
