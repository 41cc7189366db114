* c_inv_x2: inverter, Y = !A, twice the unit drive: NMOS 2 x 0.74u, PMOS 2 x 1.48u,
* each device two fingers sharing the output diffusion in the middle.
.SUBCKT c_inv_x2 Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2
MP0 Y A VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
.ENDS
