* Gates that shtick's own library does not hold: static series-parallel CMOS and
* non-dual dynamic networks (precharge, keeper, footer). Used to show that the pipeline
* builds netlists it was not tuned on.
.SUBCKT g_nand2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MN0 Y A n1 VSS sg13_hv_nmos w=1.0u l=0.45u
MN1 n1 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
MP1 Y B VDD VDD sg13_hv_pmos w=1.2u l=0.45u
.ENDS

.SUBCKT g_nor2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
MN1 Y B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
MP0 p1 A VDD VDD sg13_hv_pmos w=1.8u l=0.45u
MP1 Y B p1 VDD sg13_hv_pmos w=1.8u l=0.45u
.ENDS

.SUBCKT g_aoi21 Y A1 A2 B VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:P VSS:G
MN0 Y A1 n1 VSS sg13_hv_nmos w=1.0u l=0.45u
MN1 n1 A2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u
MN2 Y B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
MP0 p1 A1 VDD VDD sg13_hv_pmos w=1.6u l=0.45u
MP1 p1 A2 VDD VDD sg13_hv_pmos w=1.6u l=0.45u
MP2 Y B p1 VDD sg13_hv_pmos w=1.6u l=0.45u
.ENDS

.SUBCKT g_nand3 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:P VSS:G
MN0 Y A n1 VSS sg13_hv_nmos w=1.2u l=0.45u
MN1 n1 B n2 VSS sg13_hv_nmos w=1.2u l=0.45u
MN2 n2 C VSS VSS sg13_hv_nmos w=1.2u l=0.45u
MP0 Y A VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MP1 Y B VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MP2 Y C VDD VDD sg13_hv_pmos w=1.0u l=0.45u
.ENDS

* n-type domino AND2 with footer and a keeper fed back from the output inverter
.SUBCKT g_domino_and2 Y A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:P VSS:G
*.DYNAMIC dn
MP0 dn CLK VDD VDD sg13_hv_pmos w=0.8u l=0.45u
MP1 dn Y VDD VDD sg13_hv_pmos w=0.4u l=0.45u
MN0 dn A n1 VSS sg13_hv_nmos w=1.0u l=0.45u
MN1 n1 B n2 VSS sg13_hv_nmos w=1.0u l=0.45u
MN2 n2 CLK VSS VSS sg13_hv_nmos w=1.0u l=0.45u
MN3 Y dn VSS VSS sg13_hv_nmos w=0.6u l=0.45u
MP2 Y dn VDD VDD sg13_hv_pmos w=1.2u l=0.45u
.ENDS
