* c_pdom_or2_u: unfooted p-domino OR2 of active-low inputs: DP rises when AN or BN is low while
* CLKB is low; AN and BN high while CLKB is high. DP is exposed as a pin; Y = !DP.
* Single-device paths of 1.0u; precharge NMOS 0.74u; keeper NMOS 0.30u at l=1.40u
* (K = 0.25); output inverter 0.74u / 0.74u.
.SUBCKT c_pdom_or2_u Y DP AN BN CLKB VDD VSS
*.PININFO AN:I BN:I CLKB:I Y:O DP:B VDD:P VSS:G
*.DYNAMIC DP
MN0 DP CLKB VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MNK DP Y VSS VSS sg13_hv_nmos w=0.30u l=1.40u
MP0 DP AN VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MP1 DP BN VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MN1 Y DP VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 Y DP VDD VDD sg13_hv_pmos w=0.74u l=0.45u
.ENDS
