* c_aoi211_x1: AND-OR-invert, Y = !((A1 & A2) | B | C). Unit drive: NMOS A1-A2 stack 1.48u,
* B and C 0.74u; PMOS (A1 || A2) - B - C is a 3-high path, 4.44u per device.
.SUBCKT c_aoi211_x1 Y A1 A2 B C VDD VSS
*.PININFO A1:I A2:I B:I C:I Y:O VDD:P VSS:G
MN0 Y A1 n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN1 n1 A2 VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 Y B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN3 Y C VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 p1 A1 VDD VDD sg13_hv_pmos w=4.44u l=0.45u
MP1 p1 A2 VDD VDD sg13_hv_pmos w=4.44u l=0.45u
MP2 p2 B p1 VDD sg13_hv_pmos w=4.44u l=0.45u
MP3 Y C p2 VDD sg13_hv_pmos w=4.44u l=0.45u
.ENDS
