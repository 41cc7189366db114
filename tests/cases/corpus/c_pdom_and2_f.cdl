* c_pdom_and2_f: footed p-domino AND2 of active-low inputs. While CLKB is high an NMOS holds
* DP low; while CLKB is low DP rises when AN and BN are both low; Y = !DP. DP is exposed as
* a pin. Sizing for the corpus's p-domino cells: a k-high PMOS evaluate path gets
* k x 1.0u per device (here 3-high: AN, BN, footer, 3.0u as two 1.5u fingers); precharge
* NMOS 0.74u; NMOS keeper gated by Y of the minimum contacted width with a long gate,
* 0.30u at l=1.40u, K = 2.6 (0.30/1.40) / (1.0/0.45) = 0.25; output inverter NMOS 0.74u /
* PMOS 0.74u (its falling edge is the evaluate edge).
.SUBCKT c_pdom_and2_f Y DP AN BN CLKB VDD VSS
*.PININFO AN:I BN:I CLKB:I Y:O DP:B VDD:P VSS:G
*.DYNAMIC DP
MN0 DP CLKB VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MNK DP Y VSS VSS sg13_hv_nmos w=0.30u l=1.40u
MP0 DP AN p1 VDD sg13_hv_pmos w=3.0u l=0.45u ng=2
MP1 p1 BN pf VDD sg13_hv_pmos w=3.0u l=0.45u ng=2
MP2 pf CLKB VDD VDD sg13_hv_pmos w=3.0u l=0.45u ng=2
MN1 Y DP VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP3 Y DP VDD VDD sg13_hv_pmos w=0.74u l=0.45u
.ENDS
