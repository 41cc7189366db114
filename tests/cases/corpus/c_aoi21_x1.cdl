* c_aoi21_x1: AND-OR-invert, Y = !((A1 & A2) | B). Unit drive on every path: NMOS A1-A2
* stack 1.48u, B 0.74u; PMOS (A1 || A2) in series with B, a 2-high path, 2.96u per device.
.SUBCKT c_aoi21_x1 Y A1 A2 B VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:P VSS:G
MN0 Y A1 n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN1 n1 A2 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 Y B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 p1 A1 VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP1 p1 A2 VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP2 Y B p1 VDD sg13_hv_pmos w=2.96u l=0.45u
.ENDS
