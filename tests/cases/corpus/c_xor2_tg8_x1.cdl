* c_xor2_tg8_x1: exclusive OR, Y = A ^ B, 8-transistor transmission-gate form: inverters give
* an = !A and bn = !B, and two transmission gates select Y = B ? an : A. The A input drives
* a pass device, so Y is not restored on the A path (a driver of A sees the load on Y).
* Inverters 0.74u / 1.48u, transmission gates NMOS 0.74u and PMOS 1.48u.
.SUBCKT c_xor2_tg8_x1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MN0 an A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 an A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN1 bn B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP1 bn B VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN2 Y bn A VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 Y B A VDD sg13_hv_pmos w=1.48u l=0.45u
MN3 Y B an VSS sg13_hv_nmos w=0.74u l=0.45u
MP3 Y bn an VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
