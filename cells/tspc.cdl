* shtick_hv true single-phase-clock (TSPC) cells, written by hand from the circuit.
* Topology: the 9-transistor positive-edge TSPC flip-flop of Yuan and Svensson
* (split into a p-stage that follows !D while CLK is low, an n-precharge stage that
* evaluates on the rising edge, and an n-stage that holds the result while CLK is high),
* followed by a static output inverter. It needs one clock phase only, and every stage
* has at most three devices in series, which suits the slow 3.3 V thick-oxide devices.
* Its nodes are dynamic: the slowest clock is set by their leakage.
* Sizing: at the rising edge the third stage sees s2 still precharged high while CLK is
* already high, so qb dips until s2 has discharged; its NMOS (MN4, MN5) are kept at 0.74u
* against 1.44u in the second stage, which holds that dip on Q to ~4 % of VDD at tt and ss
* (1.44u gave a 1.2 V glitch on Q) for ~10 ps more CLK->Q.

.SUBCKT tspc_dff Q D CLK VDD VSS
*.PININFO D:I CLK:I Q:O VDD:P VSS:G
*.DYNAMIC s1 s2 qb
MP1 x D VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MP2 s1 CLK x VDD sg13_hv_pmos w=1.44u l=0.45u
MN1 s1 D VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP3 s2 CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MN2 s2 s1 y VSS sg13_hv_nmos w=1.44u l=0.45u
MN3 y CLK VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MP4 qb s2 VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MN4 qb CLK z VSS sg13_hv_nmos w=0.74u l=0.45u
MN5 z s2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN6 Q qb VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP6 Q qb VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS

* Synchronous active-low reset: the first stage is a NAND of D and RN, so a rising clock
* edge with RN low stores 0 (Q = D & RN at the edge). Synchronous, because an asynchronous
* reset of a TSPC stage fights its dynamic nodes; modelled so in Liberty and Verilog.
.SUBCKT tspc_dffr Q D RN CLK VDD VSS
*.PININFO D:I RN:I CLK:I Q:O VDD:P VSS:G
*.DYNAMIC s1 s2 qb
MP1 x D VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MP1R x RN VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MP2 s1 CLK x VDD sg13_hv_pmos w=1.44u l=0.45u
MN1 s1 D w VSS sg13_hv_nmos w=1.44u l=0.45u
MN1R w RN VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MP3 s2 CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MN2 s2 s1 y VSS sg13_hv_nmos w=1.44u l=0.45u
MN3 y CLK VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MP4 qb s2 VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MN4 qb CLK z VSS sg13_hv_nmos w=0.74u l=0.45u
MN5 z s2 VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MN6 Q qb VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP6 Q qb VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
