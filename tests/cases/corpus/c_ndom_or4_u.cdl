* c_ndom_or4_u: unfooted n-domino OR4, Y = A | B | C | D during evaluate; DN exposed as a pin;
* inputs low while CLK is low. Single-device paths of 0.50u; precharge 1.48u (four drains on
* DN); keeper 0.40u against four leaking inputs (K = 0.31); output inverter 0.50u / 1.48u.
.SUBCKT c_ndom_or4_u Y DN A B C D CLK VDD VSS
*.PININFO A:I B:I C:I D:I CLK:I Y:O DN:B VDD:P VSS:G
*.DYNAMIC DN
MP0 DN CLK VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MPK DN Y VDD VDD sg13_hv_pmos w=0.40u l=0.45u
MN0 DN A VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN1 DN B VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN2 DN C VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN3 DN D VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MN4 Y DN VSS VSS sg13_hv_nmos w=0.50u l=0.45u
MP1 Y DN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
