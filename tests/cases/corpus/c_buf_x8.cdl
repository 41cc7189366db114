* c_buf_x8: buffer, X = A. A 2x input stage (2 fingers) driving an 8x output stage (8 fingers
* of 0.74u / 1.48u): fan-out 4 inside, the input load of an x2 inverter.
.SUBCKT c_buf_x8 X A VDD VSS
*.PININFO A:I X:O VDD:P VSS:G
MN0 an A VSS VSS sg13_hv_nmos w=1.48u l=0.45u ng=2
MP0 an A VDD VDD sg13_hv_pmos w=2.96u l=0.45u ng=2
MN1 X an VSS VSS sg13_hv_nmos w=5.92u l=0.45u ng=8
MP1 X an VDD VDD sg13_hv_pmos w=11.84u l=0.45u ng=8
.ENDS
