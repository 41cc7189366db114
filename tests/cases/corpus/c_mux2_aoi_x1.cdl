* c_mux2_aoi_x1: 2-to-1 multiplexer, Y = S ? A1 : A0, static AND-OR form: sn = !S, an AOI22
* gives z = !((A0 & sn) | (A1 & S)) and an output inverter gives Y. 12 transistors. AOI22 at
* the unit drive (NMOS pairs 1.48u, PMOS 2-high 2.96u as two fingers); inverters
* 0.74u / 1.48u.
.SUBCKT c_mux2_aoi_x1 Y A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:P VSS:G
MN0 sn S VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 sn S VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN1 z A0 n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 n1 sn VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 z A1 n2 VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 n2 S VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP1 p1 A0 VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP2 p1 sn VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP3 z A1 p1 VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MP4 z S p1 VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MN5 Y z VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP5 Y z VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
