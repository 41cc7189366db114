* good multi-cell netlist, kit style
.SUBCKT inv_x1 Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
+ ng=1
.ENDS

.subckt nand2_x1 Y A B VDD VSS
*.PININFO A:I B:I
*.PININFO Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_hv_nmos w=740.00n l=450.00n
MN1 n1 B VSS VSS sg13_hv_nmos w=7.4e-07 l=4.5e-07
MP0 Y A VDD VDD sg13_hv_pmos w=1.12u l=0.45u m=2
MP1 Y B VDD VDD sg13_hv_pmos w=1.12u l=0.45u ng=2
.ends nand2_x1

.SUBCKT fill_x1 VDD VSS
*.PININFO VDD:P VSS:G
.ENDS

.SUBCKT dlat_x1 Q D G VDD VSS
*.PININFO D:I G:I Q:O VDD:P VSS:G
*.DYNAMIC mem
MN0 gn G VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 gn G VDD VDD sg13_hv_pmos w=1.48u l=0.45u
XN1 mem gn D VSS sg13_hv_nmos
+ w=0.74u
+ l=0.45u
MP1 mem G D VDD sg13_hv_pmos w=1.48u l=0.45u
MN2 Q mem VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2
MP2 Q mem VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
.ENDS
.END
