* c_tspc_dffe_x1: positive-edge TSPC D flip-flop with enable: at the rising edge of CLK,
* Q = EN ? D : Q. A static mux in front: enn = !EN and an AOI22 gives
* dmn = !((D & EN) | (Q & enn)), which feeds the TSPC core of c_tspc_dff_x1; the core's
* last dynamic node qb then carries the next state, and two inverters give QN and Q (Q
* also returns to the mux). Sizing: AOI22 at the unit drive (NMOS pairs 1.48u, PMOS
* 2-high 2.96u); inverters 0.74u / 1.48u; core as c_tspc_dff_x1.
.SUBCKT c_tspc_dffe_x1 Q QN D EN CLK VDD VSS
*.PININFO D:I EN:I CLK:I Q:O QN:O VDD:P VSS:G
*.DYNAMIC s1 s2 qb
MN0 enn EN VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 enn EN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN1 dmn D n1 VSS sg13_hv_nmos w=1.48u l=0.45u
MN2 n1 EN VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MN3 dmn Q n2 VSS sg13_hv_nmos w=1.48u l=0.45u
MN4 n2 enn VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP1 p1 D VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP2 p1 EN VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP3 dmn Q p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MP4 dmn enn p1 VDD sg13_hv_pmos w=2.96u l=0.45u
MP5 p2 dmn VDD VDD sg13_hv_pmos w=2.96u l=0.45u
MP6 s1 CLK p2 VDD sg13_hv_pmos w=2.96u l=0.45u
MN5 s1 dmn VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP7 s2 CLK VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN6 s2 s1 n3 VSS sg13_hv_nmos w=1.48u l=0.45u
MN7 n3 CLK VSS VSS sg13_hv_nmos w=1.48u l=0.45u
MP8 qb s2 VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN8 qb CLK n4 VSS sg13_hv_nmos w=1.0u l=0.45u
MN9 n4 s2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u
MN10 QN qb VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP9 QN qb VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN11 Q QN VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP10 Q QN VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
