* c_xor2_tg_x1: exclusive OR, Y = A ^ B, transmission-gate form with buffered inputs and a
* restoring output: an = !A, ab = !an, bn = !B; the node z = B ? ab : an (two transmission
* gates) is XNOR, and the output inverter gives Y. No input drives a pass device, so the
* input load is one inverter. 12 transistors; all inverters 0.74u / 1.48u, transmission
* gates NMOS 0.74u and PMOS 1.48u.
.SUBCKT c_xor2_tg_x1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
MN0 an A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 an A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN1 ab an VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP1 ab an VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN2 bn B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 bn B VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN3 z B ab VSS sg13_hv_nmos w=0.74u l=0.45u
MP3 z bn ab VDD sg13_hv_pmos w=1.48u l=0.45u
MN4 z bn an VSS sg13_hv_nmos w=0.74u l=0.45u
MP4 z B an VDD sg13_hv_pmos w=1.48u l=0.45u
MN5 Y z VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP5 Y z VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
