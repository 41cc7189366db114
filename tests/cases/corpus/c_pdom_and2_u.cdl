* c_pdom_and2_u: unfooted p-domino AND2 of active-low inputs: DP rises when AN and BN are both
* low while CLKB is low; AN and BN must be high while CLKB is high. Y = !DP. 2-high PMOS
* path, 2 x 1.0u = 2.0u per device (over one PMOS finger of the row, left to its split);
* precharge NMOS 0.74u; keeper NMOS 0.30u at l=1.40u (K = 0.25); output inverter
* 0.74u / 0.74u.
.SUBCKT c_pdom_and2_u Y AN BN CLKB VDD VSS
*.PININFO AN:I BN:I CLKB:I Y:O VDD:P VSS:G
*.DYNAMIC dp
MN0 dp CLKB VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MNK dp Y VSS VSS sg13_hv_nmos w=0.30u l=1.40u
MP0 dp AN p1 VDD sg13_hv_pmos w=2.0u l=0.45u
MP1 p1 BN VDD VDD sg13_hv_pmos w=2.0u l=0.45u
MN1 Y dp VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 Y dp VDD VDD sg13_hv_pmos w=0.74u l=0.45u
.ENDS
