* shtick_hv 2/3 divider cell: three TSPC flip-flops (the stages of cells/tspc.cdl) with the
* divider's logic folded into their first stages. Its own file while its layout is open:
* the router does not yet place its feedback loops (issue 5), so `make` does not build it;
* tests/test_dividers.py proves its function on this schematic.

* 2/3 divider cell of the modular (Vaucher) divider chain, as three TSPC flip-flops with
* their logic in the first (p-) stage, all clocked by CLK on the rising edge:
*   A' = !A & !B              (first stage NAND(qbA, qbB));  CLKOUT = A
*   B' = P & MODIN & A        (first stage NAND3);           B is used inverted (qbB) only
*   C' = MODIN & A            (first stage NAND2);           MODOUT = C
* Alone (B = 0) A toggles: CLKOUT = CLK / 2. Once per MODIN window with P = 1, B stretches
* one period of CLKOUT to three CLK periods. MODIN is high for one CLKOUT period of the next
* cell (tie it high on the last cell); MODOUT, high for one CLK period once per chain cycle,
* goes to MODIN of the previous cell. Cells chained CLKOUT -> CLK of the next divide by
* 2^n + P[n-1] 2^(n-1) + ... + P[0] (8..15 for three cells); the chain's output is MODOUT of
* the first cell.
.SUBCKT tspc_div23 CLKOUT MODOUT CLK P MODIN VDD VSS
*.PININFO CLK:I P:I MODIN:I CLKOUT:O MODOUT:O VDD:P VSS:G
*.DYNAMIC s1a s2a qbA s1b s2b qbB s1c s2c qbC
MPA1 xa qbA VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MPA1B xa qbB VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MPA2 s1a CLK xa VDD sg13_hv_pmos w=1.44u l=0.45u
MNA1 s1a qbA wa VSS sg13_hv_nmos w=1.44u l=0.45u
MNA1B wa qbB VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MPA3 s2a CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MNA2 s2a s1a ya VSS sg13_hv_nmos w=1.44u l=0.45u
MNA3 ya CLK VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MPA4 qbA s2a VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MNA4 qbA CLK za VSS sg13_hv_nmos w=0.74u l=0.45u
MNA5 za s2a VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MNA6 CLKOUT qbA VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MPA6 CLKOUT qbA VDD VDD sg13_hv_pmos w=1.48u l=0.45u
MPB1 xb P VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MPB1B xb MODIN VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MPB1C xb CLKOUT VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MPB2 s1b CLK xb VDD sg13_hv_pmos w=1.44u l=0.45u
MNB1 s1b P wb VSS sg13_hv_nmos w=1.44u l=0.45u
MNB1B wb MODIN vb VSS sg13_hv_nmos w=1.44u l=0.45u
MNB1C vb CLKOUT VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MPB3 s2b CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MNB2 s2b s1b yb VSS sg13_hv_nmos w=1.44u l=0.45u
MNB3 yb CLK VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MPB4 qbB s2b VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MNB4 qbB CLK zb VSS sg13_hv_nmos w=0.74u l=0.45u
MNB5 zb s2b VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MPC1 xc MODIN VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MPC1B xc CLKOUT VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MPC2 s1c CLK xc VDD sg13_hv_pmos w=1.44u l=0.45u
MNC1 s1c MODIN wc VSS sg13_hv_nmos w=1.44u l=0.45u
MNC1B wc CLKOUT VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MPC3 s2c CLK VDD VDD sg13_hv_pmos w=1.0u l=0.45u
MNC2 s2c s1c yc VSS sg13_hv_nmos w=1.44u l=0.45u
MNC3 yc CLK VSS VSS sg13_hv_nmos w=1.44u l=0.45u
MPC4 qbC s2c VDD VDD sg13_hv_pmos w=1.44u l=0.45u
MNC4 qbC CLK zc VSS sg13_hv_nmos w=0.74u l=0.45u
MNC5 zc s2c VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MNC6 MODOUT qbC VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MPC6 MODOUT qbC VDD VDD sg13_hv_pmos w=1.48u l=0.45u
.ENDS
