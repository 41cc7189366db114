* c_buf_x2: buffer, X = A. Unit input stage (0.74u / 1.48u) driving a 2x output stage of two
* fingers (2 x 0.74u / 2 x 1.48u): fan-out 2 inside.
.SUBCKT c_buf_x2 X A VDD VSS
*.PININFO A:I X:O VDD:P VSS:G
MN0 an A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 an A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN1 X an VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2
MP1 X an VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
.ENDS
