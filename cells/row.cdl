* shtick_hv row cells: inverters, buffer, ties, tap, fill and decap.
* Thick-oxide devices (sg13_hv_*), L = 0.45 um, 3.3 V. PMOS twice the NMOS width.
* *.ROLE tap|fill names cells that hold no logic; *.SITES gives their width in sites.

.SUBCKT inv_x1 Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.48u l=0.45u ng=1
.ENDS

.SUBCKT inv_x2 Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=1.48u l=0.45u ng=2
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=2.96u l=0.45u ng=2
.ENDS

.SUBCKT inv_x4 Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=2.96u l=0.45u ng=4
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=5.92u l=0.45u ng=4
.ENDS

.SUBCKT buf_x2 X A VDD VSS
*.PININFO A:I X:O VDD:P VSS:G
MN0 n1 A VSS VSS sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
MP0 n1 A VDD VDD sg13_hv_pmos m=1 w=1.48u l=0.45u ng=1
MN1 X n1 VSS VSS sg13_hv_nmos m=1 w=1.48u l=0.45u ng=2
MP1 X n1 VDD VDD sg13_hv_pmos m=1 w=2.96u l=0.45u ng=2
.ENDS

* x4 output stage behind an x1 input stage: the input load of buf_x2, a fan-out of 4 inside.
.SUBCKT buf_x4 X A VDD VSS
*.PININFO A:I X:O VDD:P VSS:G
MN0 n1 A VSS VSS sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
MP0 n1 A VDD VDD sg13_hv_pmos m=1 w=1.48u l=0.45u ng=1
MN1 X n1 VSS VSS sg13_hv_nmos m=1 w=2.96u l=0.45u ng=4
MP1 X n1 VDD VDD sg13_hv_pmos m=1 w=5.92u l=0.45u ng=4
.ENDS

* Tie-high: a diode-connected NMOS holds n1 low, so the PMOS drives H to VDD;
* no gate sits on a rail. The PMOS is two fingers wide so that H stays within the stated
* margin of VDD at the slow corner (lib/shtick_hv_datasheet.json).
.SUBCKT tiehi H VDD VSS
*.PININFO H:O VDD:P VSS:G
MN0 n1 n1 VSS VSS sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
MP0 H n1 VDD VDD sg13_hv_pmos m=1 w=2.96u l=0.45u ng=2
.ENDS

.SUBCKT tielo L VDD VSS
*.PININFO L:O VDD:P VSS:G
MP0 n1 n1 VDD VDD sg13_hv_pmos m=1 w=1.48u l=0.45u ng=1
MN0 L n1 VSS VSS sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1
.ENDS

* Decap: a cross-coupled pair whose gates hold each other at the rails, so the gate
* oxide of both devices is the capacitor and no gate is tied to a rail directly.
.SUBCKT decap_x4 VDD VSS
*.PININFO VDD:P VSS:G
MP0 nh nl VDD VDD sg13_hv_pmos m=1 w=3.6u l=0.45u ng=2
MN0 nl nh VSS VSS sg13_hv_nmos m=1 w=2.8u l=0.45u ng=2
.ENDS

.SUBCKT tap VDD VSS
*.PININFO VDD:P VSS:G
*.ROLE tap
*.SITES 2
.ENDS

.SUBCKT fill_x1 VDD VSS
*.PININFO VDD:P VSS:G
*.ROLE fill
*.SITES 1
.ENDS

.SUBCKT fill_x2 VDD VSS
*.PININFO VDD:P VSS:G
*.ROLE fill
*.SITES 2
.ENDS

.SUBCKT fill_x4 VDD VSS
*.PININFO VDD:P VSS:G
*.ROLE fill
*.SITES 4
.ENDS
