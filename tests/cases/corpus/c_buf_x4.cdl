* c_buf_x4: buffer, X = A. Unit input stage driving a 4x output stage (4 fingers each of
* 0.74u / 1.48u): fan-out 4 inside, the input load of an x1 inverter.
.SUBCKT c_buf_x4 X A VDD VSS
*.PININFO A:I X:O VDD:P VSS:G
MN0 an A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 an A VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN1 X an VSS VSS sg13_hv_nmos w=2.96u l=0.45u ng=4
MP1 X an VDD VDD sg13_hv_pmos w=5.92u l=0.45u ng=4
.ENDS
