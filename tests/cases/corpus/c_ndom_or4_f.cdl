* c_ndom_or4_f: footed n-domino OR4, Y = A | B | C | D during evaluate. Inputs 1.0u (2-high
* paths), shared footer 2.0u as two fingers; precharge 1.48u (four drains on dn); keeper
* 0.40u (K = 0.23); output inverter 0.50u / 1.48u.
.SUBCKT c_ndom_or4_f Y A B C D CLK VDD VSS
*.PININFO A:I B:I C:I D:I CLK:I Y:O VDD:P VSS:G
*.DYNAMIC dn
MP0 dn CLK VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MPK dn Y VDD VDD sg13_hv_pmos w=0.40u l=0.45u
MN0 dn A nf VSS sg13_hv_nmos w=1.0u l=0.45u
MN1 dn B nf VSS sg13_hv_nmos w=1.0u l=0.45u
MN2 dn C nf VSS sg13_hv_nmos w=1.0u l=0.45u
MN3 dn D nf VSS sg13_hv_nmos w=1.0u l=0.45u
MN4 nf CLK VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
MN5 Y dn VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP1 Y dn VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
