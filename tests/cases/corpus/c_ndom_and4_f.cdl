* c_ndom_and4_f: footed n-domino AND4, Y = A & B & C & D during evaluate; DN exposed as a pin.
* 5-high path, 5 x 0.50u = 2.50u per device as two 1.25u fingers. Two secondary precharge
* PMOS (0.50u, gated by CLK) charge n1 and n2, the stack nodes that would otherwise take
* charge from DN when only the upper inputs rise. Precharge 1.48u (DN carries more
* diffusion); keeper 0.30u (K = 0.23); output inverter 0.50u / 1.48u.
.SUBCKT c_ndom_and4_f Y DN A B C D CLK VDD VSS
*.PININFO A:I B:I C:I D:I CLK:I Y:O DN:B VDD:P VSS:G
*.DYNAMIC DN
MP0 DN CLK VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MPK DN Y VDD VDD sg13_hv_pmos w=0.30u l=0.45u
MP1 n1 CLK VDD VDD sg13_hv_pmos w=0.50u l=0.45u
MP2 n2 CLK VDD VDD sg13_hv_pmos w=0.50u l=0.45u
MN0 DN A n1 VSS sg13_hv_nmos w=2.50u l=0.45u ng=2
MN1 n1 B n2 VSS sg13_hv_nmos w=2.50u l=0.45u ng=2
MN2 n2 C n3 VSS sg13_hv_nmos w=2.50u l=0.45u ng=2
MN3 n3 D nf VSS sg13_hv_nmos w=2.50u l=0.45u ng=2
MN4 nf CLK VSS VSS sg13_hv_nmos w=2.50u l=0.45u ng=2
MN5 Y DN VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP3 Y DN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
