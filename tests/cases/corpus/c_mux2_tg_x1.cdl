* c_mux2_tg_x1: 2-to-1 multiplexer, Y = S ? A1 : A0, transmission-gate form with inverters:
* the data inputs are inverted (a0n, a1n), two transmission gates driven by S and sn = !S
* pick one onto z, and the output inverter restores Y. No input drives a pass device.
* 12 transistors; inverters 0.74u / 1.48u, transmission gates NMOS 0.74u, PMOS 1.48u.
.SUBCKT c_mux2_tg_x1 Y A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:P VSS:G
MN0 sn S VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 sn S VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN1 a0n A0 VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP1 a0n A0 VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN2 a1n A1 VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP2 a1n A1 VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN3 z sn a0n VSS sg13_hv_nmos w=0.74u l=0.45u
MP3 z S a0n VDD sg13_hv_pmos w=1.48u l=0.45u
MN4 z S a1n VSS sg13_hv_nmos w=0.74u l=0.45u
MP4 z sn a1n VDD sg13_hv_pmos w=1.48u l=0.45u
MN5 Y z VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP5 Y z VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
