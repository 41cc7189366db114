* shtick_hv TSPC dividers, written by hand from the circuit: the flip-flop stages of
* cells/tspc.cdl (9-transistor positive-edge TSPC of Yuan and Svensson) with the divider's
* logic folded into their first stage. Every stage node is dynamic.

* Divide-by-2: the TSPC flip-flop with its own inverted state qb fed back as D.
* Q toggles on every rising CLK edge; QN (= qb) comes free through a second inverter.
.SUBCKT tspc_div2 Q QN CLK VDD VSS
*.PININFO CLK:I Q:O QN:O VDD:P VSS:G
*.DYNAMIC s1 s2 qb
MP1 x qb VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MP2 s1 CLK x VDD sg13_hv_pmos w=1.44u l=0.45u
MN1 s1 qb VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP3 s2 CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MN2 s2 s1 y VSS sg13_hv_nmos w=1.44u l=0.45u
MN3 y CLK VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MP4 qb s2 VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MN4 qb CLK z VSS sg13_hv_nmos w=0.74u l=0.45u
MN5 z s2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN6 Q qb VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP6 Q qb VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MN7 QN Q VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP7 QN Q VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
