* c_nand4_x1: 4-input NAND, Y = !(A & B & C & D). Unit drive: 4-high NMOS stack 4 x 0.74u =
* 2.96u per device, drawn as four 0.74u fingers each; parallel PMOS 1.48u each.
.SUBCKT c_nand4_x1 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:P VSS:G
MN0 Y A n1 VSS sg13_hv_nmos w=2.96u l=0.45u ng=4
MN1 n1 B n2 VSS sg13_hv_nmos w=2.96u l=0.45u ng=4
MN2 n2 C n3 VSS sg13_hv_nmos w=2.96u l=0.45u ng=4
MN3 n3 D VSS VSS sg13_hv_nmos w=2.96u l=0.45u ng=4
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP1 Y B VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP2 Y C VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP3 Y D VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
