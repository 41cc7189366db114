* c_xnor2_oai_x1: exclusive NOR, Y = !(A ^ B), 10-transistor static form: a NAND2 gives
* nd = !(A & B) and an OAI21 gives Y = !((A | B) & nd). Fully restoring, no pass devices.
* NAND2 at the unit drive (NMOS stack 1.48u, PMOS 1.48u); OAI21 NMOS (A || B) - nd, 2-high,
* 1.48u, PMOS A-B stack 2.96u and nd 1.48u.
.SUBCKT c_xnor2_oai_x1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MN0 nd A n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN1 n1 B VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP0 nd A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MP1 nd B VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN2 Y nd n2 VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 n2 A VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 n2 B VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP2 p1 A VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP3 Y B p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MP4 Y nd VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
