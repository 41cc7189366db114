* c_ndom_mux2_f: footed n-domino 2-to-1 multiplexer, Y = (A0 & SN) | (A1 & S) during evaluate.
* The select arrives in both polarities (S, SN), each monotonic as domino inputs must be, so
* no inverter sits inside the gate. Branches DN - data - select - footer are 3-high,
* 3 x 0.50u = 1.50u per device as two 0.75u fingers; the footer carries one branch at a time
* (S and SN exclusive) and has the same width. Precharge 1.0u; keeper 0.30u (K = 0.23);
* output inverter 0.50u / 1.48u.
.SUBCKT c_ndom_mux2_f Y A0 A1 S SN CLK VDD VSS
*.PININFO A0:I A1:I S:I SN:I CLK:I Y:O VDD:P VSS:G
*.DYNAMIC dn
MP0 dn CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MPK dn Y VDD VDD sg13_hv_pmos w=0.30u l=0.45u
MN0 dn A0 n1 VSS sg13_hv_nmos w=1.50u l=0.45u ng=2
MN1 n1 SN nf VSS sg13_hv_nmos w=1.50u l=0.45u ng=2
MN2 dn A1 n2 VSS sg13_hv_nmos w=1.50u l=0.45u ng=2
MN3 n2 S nf VSS sg13_hv_nmos w=1.50u l=0.45u ng=2
MN4 nf CLK VSS VSS sg13_hv_nmos w=1.50u l=0.45u ng=2
MN5 Y dn VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP1 Y dn VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
