* c_nand3_x1: 3-input NAND, Y = !(A & B & C). Unit drive: 3-high NMOS stack 3 x 0.74u = 2.22u
* per device, parallel PMOS 1.48u each. A (the latest input) sits next to the output.
.SUBCKT c_nand3_x1 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:P VSS:G
MN0 Y A n1 VSS sg13_hv_nmos w=2.22u l=0.45u
MN1 n1 B n2 VSS sg13_hv_nmos w=2.22u l=0.45u
MN2 n2 C VSS VSS sg13_hv_nmos w=2.22u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP1 Y B VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP2 Y C VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
