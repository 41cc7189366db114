* c_tspc_lath_x1: positive TSPC latch (transparent while CLK is high), two clocked N-C2MOS
* stages: s1 = !D and s2 = !s1 = D while CLK is high. While CLK is low each stage's
* pull-down is cut; s1 can then only rise, which only turns the second stage's PMOS off,
* so s2 holds. Two output inverters give QN = !s2 and Q = s2 from a static driver.
* Sizing: the clocked NMOS stacks are 2-high, 1.48u per device; stage PMOS 1.48u; output
* inverters 0.74u / 1.48u.
.SUBCKT c_tspc_lath_x1 Q QN D CLK VDD VSS
*.PININFO D:I CLK:I Q:O QN:O VDD:P VSS:G
*.DYNAMIC s1 s2
MP0 s1 D VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN0 s1 CLK n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN1 n1 D VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP1 s2 s1 VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN2 s2 CLK n2 VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 n2 s1 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 QN s2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 QN s2 VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN5 Q QN VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP3 Q QN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
