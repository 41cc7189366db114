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

* 2/3 divider cell of the modular (Vaucher) divider chain. Pins: CLK (in), P (program bit:
* divide by 3 when high), MODIN (modulus in, from the next cell's MODOUT; tie it high on the
* last cell), CLKOUT (= the next cell's CLK), MODOUT (modulus out, to the previous cell's
* MODIN). Two TSPC flip-flops (the stages of cells/tspc.cdl), both on the rising CLK edge,
* and one static AOI21:
*   A' = !A & !(P & C)     CLKOUT = A     (flip-flop A; its D is the AOI21 output da)
*   C' = MODIN & A         MODOUT = C     (flip-flop C; first stage NAND2(MODIN, CLKOUT))
* Alone (C = 0) A toggles: CLKOUT = CLK / 2. Once per MODIN window C goes high for one CLK
* period; with P = 1 it holds A low one period more, which stretches that CLKOUT period to
* three CLK periods. Cells chained CLKOUT -> CLK of the next, MODOUT -> MODIN of the
* previous, divide by 2^n + P[n-1] 2^(n-1) + ... + P[0] (8..15 for three cells); the chain's
* output is MODOUT of the first cell.
* Why two flip-flops, not three: the first schematic had a third flip-flop B' = P & MODIN & A
* for the swallow, but B is always P & C (both load MODIN & A on the same edge), so the
* AOI21 forms it from C instead: 30 devices instead of 39, and the cell routes. Its stages
* are placed C first, then the AOI21, then A (the device order below): the loop's only
* nets that run along the whole cell are then CLK and CLKOUT, on the two rows' bypass tracks
* (docs/template.md); every other net joins neighbouring stages. The VSS-side NMOS of the
* third stages and inverters are 1.2u, the s2 precharge PMOS 1.2u (narrower rail diffusions
* would block the bypass tracks); in the third stages the CLK device sits at VSS and the s2
* device at qb, which keeps the rising-edge dip on CLKOUT and MODOUT at or below 2.2 % of VDD
* at tt and ss in the schematic (4.7 % in the three flip-flop cell with 0.74u MN4/MN5 in the
* other order).
.SUBCKT tspc_div23 CLKOUT MODOUT CLK P MODIN VDD VSS
*.PININFO CLK:I P:I MODIN:I CLKOUT:O MODOUT:O VDD:P VSS:G
*.DYNAMIC s1a s2a qbA s1c s2c qbC
MPC1 xc MODIN VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MPC1B xc CLKOUT VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MPC2 s1c CLK xc VDD sg13_hv_pmos w=1.44u l=0.45u
MNC1 s1c MODIN wc VSS sg13_hv_nmos w=1.44u l=0.45u
MNC1B wc CLKOUT VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MPC3 s2c CLK VDD VDD sg13_hv_pmos w=1.2u l=0.45u
MNC2 s2c s1c yc VSS sg13_hv_nmos w=1.44u l=0.45u
MNC3 yc CLK VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MPC4 qbC s2c VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MNC4 qbC s2c zc VSS sg13_hv_nmos w=0.74u l=0.45u
MNC5 zc CLK VSS VSS sg13_hv_nmos w=1.2u l=0.45u
MNC6 MODOUT qbC VSS VSS sg13_hv_nmos w=1.2u l=0.45u
MPC6 MODOUT qbC VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MPG1 g CLKOUT da VDD sg13_hv_pmos w=1.8u l=0.45u
MPG2 g P VDD VDD sg13_hv_pmos w=1.8u l=0.45u
MPG3 g MODOUT VDD VDD sg13_hv_pmos w=1.8u l=0.45u
MNG1 da CLKOUT VSS VSS sg13_hv_nmos w=1.2u l=0.45u
MNG2 da P h VSS sg13_hv_nmos w=1.44u l=0.45u
MNG3 h MODOUT VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MPA1 xa da VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MPA2 s1a CLK xa VDD sg13_hv_pmos w=1.44u l=0.45u
MNA1 s1a da VSS VSS sg13_hv_nmos w=1.2u l=0.45u
MPA3 s2a CLK VDD VDD sg13_hv_pmos w=1.2u l=0.45u
MNA2 s2a s1a ya VSS sg13_hv_nmos w=1.44u l=0.45u
MNA3 ya CLK VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MPA4 qbA s2a VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MNA4 qbA s2a za VSS sg13_hv_nmos w=0.74u l=0.45u
MNA5 za CLK VSS VSS sg13_hv_nmos w=1.2u l=0.45u
MNA6 CLKOUT qbA VSS VSS sg13_hv_nmos w=1.2u l=0.45u
MPA6 CLKOUT qbA VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
