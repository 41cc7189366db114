* shtick_hv dynamic datapath cells: n-type and p-type domino gates, the zipper full-adder
* Sum and Carry cells, and the FCR charge-recycling switch of Jinhui Wang, Na Gong and
* Eby G. Friedman, "PNS-FCR: Flexible Charge Recycling Dynamic Circuit Technique for
* Low-Power Microprocessors" (the paper below): Section III, Proposed Automated Design
* Methodology (A. Gate Library, C. Flexible Charge Recycling Technique, D. Power Efficiency
* of PNS-FCR), and Section IV-A, Sizing Methodology. Written by hand from the circuits.
*
* Sizing (3.3 V thick oxide, L 0.45 um everywhere but the p-type keepers):
* - evaluate network by logical effort: a k-high NMOS stack gets k x 0.48 um per device
*   (the drive of a 0.48 um NMOS); the footer is as wide as the evaluate devices (paper);
* - keeper ratio K = mu_p (W/L)keeper / mu_n (W/L)PDN = 0.5 (paper eq. 18), with
*   mu_n/mu_p = 2.6 for the hv devices (kit-notes inverter delays): n-type keeper PMOS
*   W = 0.5 x 2.6 x (stack width / stack height);
* - p-type cells use the same network widths as their n-type duals so that each pair has
*   a similar area (the paper's goal); their NMOS keeper would be narrower than a contacted
*   Activ allows, so it is one NMOS of the minimum contacted width 0.30 um (Cnt.a + 2 Cnt.c)
*   with a longer gate: (W/L)keeper = K x (mu_p/mu_n) x (stack width / stack height) / 0.45,
*   i.e. L = 0.30 x 2.6 x 0.45 / (0.5 x stack width / stack height):
*   3-high stacks of 1.44 um (and2, xor2, carry) and the 2-high 0.96 um or2: 0.48 um -> L 1.46 um;
*   the 4-high 1.44 um sum: 0.36 um -> L 1.95 um (on the 0.005 um grid; template devices.l_max);
* - every gate carries its static output inverter (x1) and exposes its dynamic node as a
*   pin (DN / DP) on Metal1 for the FCR switch.
* p-type cells evaluate while CLKB is low; their inputs are active-low (as an n-type stage's
* dynamic node delivers them), so p_and2's DP rises when AN and BN are both low.

.SUBCKT n_and2 Y DN A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O DN:B VDD:P VSS:G
*.DYNAMIC DN
MP0 DN CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MP1 DN Y VDD VDD sg13_hv_pmos w=0.62u l=0.45u
MN0 DN A n1 VSS sg13_hv_nmos w=1.44u l=0.45u
MN1 n1 B nf VSS sg13_hv_nmos w=1.44u l=0.45u
MN2 nf CLK VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MN3 Y DN VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 Y DN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS

.SUBCKT n_or2 Y DN A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O DN:B VDD:P VSS:G
*.DYNAMIC DN
MP0 DN CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MP1 DN Y VDD VDD sg13_hv_pmos w=0.62u l=0.45u
MN0 DN A nf VSS sg13_hv_nmos w=0.96u l=0.45u
MN1 DN B nf VSS sg13_hv_nmos w=0.96u l=0.45u
MN2 nf CLK VSS VSS sg13_hv_nmos w=0.96u l=0.45u
MN3 Y DN VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 Y DN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS

* dual-rail XOR: both polarities of each input arrive monotonic (domino rule)
.SUBCKT n_xor2 Y DN A AN B BN CLK VDD VSS
*.PININFO A:I AN:I B:I BN:I CLK:I Y:O DN:B VDD:P VSS:G
*.DYNAMIC DN
MP0 DN CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MP1 DN Y VDD VDD sg13_hv_pmos w=0.62u l=0.45u
MN0 DN A n1 VSS sg13_hv_nmos w=1.44u l=0.45u
MN1 n1 BN nf VSS sg13_hv_nmos w=1.44u l=0.45u
MN2 DN AN n2 VSS sg13_hv_nmos w=1.44u l=0.45u
MN3 n2 B nf VSS sg13_hv_nmos w=1.44u l=0.45u
MN4 nf CLK VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MN5 Y DN VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 Y DN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS

.SUBCKT p_and2 Y DP AN BN CLKB VDD VSS
*.PININFO AN:I BN:I CLKB:I Y:O DP:B VDD:P VSS:G
*.DYNAMIC DP
MN0 DP CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
MN1 DP Y VSS VSS sg13_hv_nmos w=0.3u l=1.46u
MP0 DP AN p1 VDD sg13_hv_pmos w=1.44u l=0.45u
MP1 p1 BN pf VDD sg13_hv_pmos w=1.44u l=0.45u
MP2 pf CLKB VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MN4 Y DP VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP3 Y DP VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS

.SUBCKT p_or2 Y DP AN BN CLKB VDD VSS
*.PININFO AN:I BN:I CLKB:I Y:O DP:B VDD:P VSS:G
*.DYNAMIC DP
MN0 DP CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
MN1 DP Y VSS VSS sg13_hv_nmos w=0.3u l=1.46u
MP0 DP AN pf VDD sg13_hv_pmos w=0.96u l=0.45u
MP1 DP BN pf VDD sg13_hv_pmos w=0.96u l=0.45u
MP2 pf CLKB VDD VDD sg13_hv_pmos w=0.96u l=0.45u
MN4 Y DP VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP3 Y DP VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS

.SUBCKT p_xor2 Y DP A AN B BN CLKB VDD VSS
*.PININFO A:I AN:I B:I BN:I CLKB:I Y:O DP:B VDD:P VSS:G
*.DYNAMIC DP
MN0 DP CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
MN1 DP Y VSS VSS sg13_hv_nmos w=0.3u l=1.46u
MP0 DP A p1 VDD sg13_hv_pmos w=1.44u l=0.45u
MP1 p1 BN pf VDD sg13_hv_pmos w=1.44u l=0.45u
MP2 DP AN p2 VDD sg13_hv_pmos w=1.44u l=0.45u
MP3 p2 B pf VDD sg13_hv_pmos w=1.44u l=0.45u
MP4 pf CLKB VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MN4 Y DP VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP5 Y DP VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS

* Full-adder carry, mirror form: DN falls when maj(A, B, C)
.SUBCKT n_carry CO DN A B C CLK VDD VSS
*.PININFO A:I B:I C:I CLK:I CO:O DN:B VDD:P VSS:G
*.DYNAMIC DN
MP0 DN CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MP1 DN CO VDD VDD sg13_hv_pmos w=0.62u l=0.45u
MN0 DN A n1 VSS sg13_hv_nmos w=1.44u l=0.45u
MN1 n1 B nf VSS sg13_hv_nmos w=1.44u l=0.45u
MN2 DN C n2 VSS sg13_hv_nmos w=1.44u l=0.45u
MN3 n2 A nf VSS sg13_hv_nmos w=1.44u l=0.45u
MN4 n2 B nf VSS sg13_hv_nmos w=1.44u l=0.45u
MN5 nf CLK VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MN6 CO DN VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 CO DN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS

* Full-adder sum, dual rail. As in the paper's zipper adder (Fig. 3), the n-type Sum
* node Nn discharges for the vectors (1,1,0), (1,0,1), (0,1,1): the evaluate network is
* the XNOR of A, B, C, so DN carries the sum itself and the output inverter gives SN.
.SUBCKT n_sum SN DN A AN B BN C CN CLK VDD VSS
*.PININFO A:I AN:I B:I BN:I C:I CN:I CLK:I SN:O DN:B VDD:P VSS:G
*.DYNAMIC DN
MP0 DN CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MP1 DN SN VDD VDD sg13_hv_pmos w=0.46u l=0.45u
MN0 DN A a1 VSS sg13_hv_nmos w=1.44u l=0.45u
MN1 DN AN a0 VSS sg13_hv_nmos w=1.44u l=0.45u
MN2 a1 B b11 VSS sg13_hv_nmos w=1.44u l=0.45u
MN3 a1 BN b10 VSS sg13_hv_nmos w=1.44u l=0.45u
MN4 a0 B b10 VSS sg13_hv_nmos w=1.44u l=0.45u
MN5 a0 BN b11 VSS sg13_hv_nmos w=1.44u l=0.45u
MN6 b11 CN nf VSS sg13_hv_nmos w=1.44u l=0.45u
MN7 b10 C nf VSS sg13_hv_nmos w=1.44u l=0.45u
MN8 nf CLK VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MN9 SN DN VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 SN DN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS

* p-type carry: DP rises when maj(!AN, !BN, !CN)
.SUBCKT p_carry CO DP AN BN CN CLKB VDD VSS
*.PININFO AN:I BN:I CN:I CLKB:I CO:O DP:B VDD:P VSS:G
*.DYNAMIC DP
MN0 DP CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
MN1 DP CO VSS VSS sg13_hv_nmos w=0.3u l=1.46u
MP0 DP AN p1 VDD sg13_hv_pmos w=1.44u l=0.45u
MP1 p1 BN pf VDD sg13_hv_pmos w=1.44u l=0.45u
MP2 DP CN p2 VDD sg13_hv_pmos w=1.44u l=0.45u
MP3 p2 AN pf VDD sg13_hv_pmos w=1.44u l=0.45u
MP4 p2 BN pf VDD sg13_hv_pmos w=1.44u l=0.45u
MP5 pf CLKB VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MN4 CO DP VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP6 CO DP VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS

* p-type sum, dual rail (active-low pairs): DP rises when !AN xor !BN xor !CN
.SUBCKT p_sum S DP A AN B BN C CN CLKB VDD VSS
*.PININFO A:I AN:I B:I BN:I C:I CN:I CLKB:I S:O DP:B VDD:P VSS:G
*.DYNAMIC DP
MN0 DP CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
MN1 DP S VSS VSS sg13_hv_nmos w=0.3u l=1.95u
MP0 DP AN a1 VDD sg13_hv_pmos w=1.44u l=0.45u
MP1 DP A a0 VDD sg13_hv_pmos w=1.44u l=0.45u
MP2 a1 BN b11 VDD sg13_hv_pmos w=1.44u l=0.45u
MP3 a1 B b10 VDD sg13_hv_pmos w=1.44u l=0.45u
MP4 a0 BN b10 VDD sg13_hv_pmos w=1.44u l=0.45u
MP5 a0 B b11 VDD sg13_hv_pmos w=1.44u l=0.45u
MP6 b11 CN pf VDD sg13_hv_pmos w=1.44u l=0.45u
MP7 b10 C pf VDD sg13_hv_pmos w=1.44u l=0.45u
MP8 pf CLKB VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MN4 S DP VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP9 S DP VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS

* The FCR switch (paper Fig. 3, M5 and M6), joining the n-type gate's dynamic node NN to
* the p-type gate's NP during precharge. M5 is gated by CLKB as in the paper. M6 is
* diode-connected from NP: with two plain CLKB switches, NN's precharge PMOS and NP's
* precharge NMOS would fight through the path for the whole precharge phase (simulated:
* NN stalls near 0.9 V and the cycle energy quadruples). The diode lets charge flow only
* from NP to NN, and only while NP is a threshold above NN, which is the recycling the
* paper describes (its eq. 8: the path closes at Vp = Vn + Vth).
.SUBCKT fcr NN NP CLKB VDD VSS
*.PININFO NN:B NP:B CLKB:I VDD:P VSS:G
MN0 NN CLKB m VSS sg13_hv_nmos w=1.0u l=0.45u
MN1 m NP NP VSS sg13_hv_nmos w=1.0u l=0.45u
.ENDS
