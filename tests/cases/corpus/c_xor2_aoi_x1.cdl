* c_xor2_aoi_x1: exclusive OR, Y = A ^ B, 10-transistor static form: a NOR2 gives
* nr = !(A | B) and an AOI21 gives Y = !((A & B) | nr). Fully restoring, no pass devices.
* NOR2 at the unit drive (NMOS 0.74u, PMOS stack 2.96u); AOI21 NMOS A-B stack 1.48u and nr
* 0.74u, PMOS (A || B) - nr, 2-high, 2.96u.
.SUBCKT c_xor2_aoi_x1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MN0 nr A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN1 nr B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 p1 A VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP1 nr B p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MN2 Y A n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 n1 B VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 Y nr VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 p2 A VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP3 p2 B VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP4 Y nr p2 VDD sg13_hv_pmos w=2.96u l=0.45u
.ENDS
