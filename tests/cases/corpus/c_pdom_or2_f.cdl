* c_pdom_or2_f: footed p-domino OR2 of active-low inputs: while CLKB is low DP rises when AN or
* BN is low; Y = !DP. Inputs on 2-high paths, 2 x 1.0u = 2.0u as two fingers; the shared
* footer is 3.70u as two 1.85u fingers (the widest PMOS finger the row holds). Precharge
* NMOS 0.74u; keeper NMOS 0.30u at l=1.40u (K = 2.6 (0.30/1.40) / (1.30/0.45) = 0.19);
* output inverter 0.74u / 0.74u.
.SUBCKT c_pdom_or2_f Y AN BN CLKB VDD VSS
*.PININFO AN:I BN:I CLKB:I Y:O VDD:P VSS:G
*.DYNAMIC dp
MN0 dp CLKB VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MNK dp Y VSS VSS sg13_hv_nmos w=0.30u l=1.40u
MP0 dp AN pf VDD sg13_hv_pmos w=2.0u l=0.45u ng=2
MP1 dp BN pf VDD sg13_hv_pmos w=2.0u l=0.45u ng=2
MP2 pf CLKB VDD VDD sg13_hv_pmos w=3.70u l=0.45u ng=2
MN1 Y dp VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP3 Y dp VDD VDD sg13_hv_pmos w=0.74u l=0.45u
.ENDS
