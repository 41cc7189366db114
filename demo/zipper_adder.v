// zipper_adder4, the specification's demonstrator (Proof: "a 4-bit zipper ripple-carry adder
// feeding a 2/3-cell divider chain"): a 4-bit ripple-carry adder of zipper full adders, as in
// Fig. 3 of Jinhui Wang, Na Gong and Eby G. Friedman, "PNS-FCR: Flexible Charge Recycling
// Dynamic Circuit Technique for Low-Power Microprocessors" (Section III-C, Flexible Charge
// Recycling Technique): per bit an n-type Sum (n_sum), a p-type Carry (p_carry) and the FCR
// switch joining Sum's dynamic node DN to Carry's DP during precharge. The carry is dual-rail
// (domino gates need monotonic inputs): rail k carries the carry, rail kb its complement,
// each a p_carry whose active-low output CO feeds the next bit's p_carry directly and,
// through an inverter (rising = active), the next bit's n_sum.
// Clocking: the master clock MCLK is buffered twice into the domino clock CLK and inverted
// into CLKB (p-type gates evaluate while CLKB is low, in the same phase as the n-type).
// Inputs a, b, cin change while MCLK is low (precharge). While MCLK is high (evaluate)
// sn[i] = ~sum[i] and cout_n = ~carry out; both sit at their precharge level (sn = 0,
// cout_n = 1) while MCLK is low. TSPC flip-flops clocked by ~MCLK hold the result of each
// evaluate (q = ~sum, qc = ~carry) through the next cycle: MCLK falls at the end of
// evaluate and reaches the flip-flops through one inverter, the domino gates (which then
// precharge) through two buffers.
// Divider: the registered sum programs a chain of three 2/3 divider cells (tspc_div23,
// cells/divider.cdl): P[k] = sum[k] = ~q[k] (k = 0..2, through inverters), the chain
// clocked by MCLK through its own buffer (CLKOUT -> CLK of the next cell, MODOUT -> MODIN
// of the previous, the last cell's MODIN tied high by a tiehi), so that fdiv (MODOUT of the
// first cell) rises once every 8 + sum[2:0] MCLK periods; cdiv is the last cell's CLKOUT
// (the divided clock). The registers change at MCLK's falling edge, the first divider cell
// samples P at its rising edge: half a period of setup.
module zipper_adder4 (mclk, a, b, cin, sn, cout_n, q, qc, fdiv, cdiv);
  input  mclk;
  input  [3:0] a;
  input  [3:0] b;
  input  cin;
  output [3:0] sn;
  output cout_n;
  output [3:0] q;
  output qc;
  output fdiv, cdiv;
  wire ck1, clk, clkb, cinn;
  buf_x2 u_ck1 (.X(ck1), .A(mclk));
  buf_x2 u_ck2 (.X(clk), .A(ck1));
  inv_x4 u_ckb (.Y(clkb), .A(clk));
  inv_x1 u_cinn (.Y(cinn), .A(cin));
  wire cap;
  inv_x1 u_cap (.Y(cap), .A(mclk));
  // bit 0
  wire an0, bn0, dn0, dpk0, dpkb0, cok0, cobk0;
  inv_x1 u_an0 (.Y(an0), .A(a[0]));
  inv_x1 u_bn0 (.Y(bn0), .A(b[0]));
  n_sum s0 (.SN(sn[0]), .DN(dn0), .A(a[0]), .AN(an0), .B(b[0]), .BN(bn0), .C(cin), .CN(cinn), .CLK(clk));
  p_carry k0 (.CO(cok0), .DP(dpk0), .AN(an0), .BN(bn0), .CN(cinn), .CLKB(clkb));
  p_carry kb0 (.CO(cobk0), .DP(dpkb0), .AN(a[0]), .BN(b[0]), .CN(cin), .CLKB(clkb));
  fcr f0 (.NN(dn0), .NP(dpk0), .CLKB(clkb));
  // bit 1
  wire an1, bn1, dn1, dpk1, dpkb1, cok1, cobk1;
  inv_x1 u_an1 (.Y(an1), .A(a[1]));
  inv_x1 u_bn1 (.Y(bn1), .A(b[1]));
  wire c1, cb1;
  inv_x1 u_c1 (.Y(c1), .A(cok0));
  inv_x1 u_cb1 (.Y(cb1), .A(cobk0));
  n_sum s1 (.SN(sn[1]), .DN(dn1), .A(a[1]), .AN(an1), .B(b[1]), .BN(bn1), .C(c1), .CN(cb1), .CLK(clk));
  p_carry k1 (.CO(cok1), .DP(dpk1), .AN(an1), .BN(bn1), .CN(cok0), .CLKB(clkb));
  p_carry kb1 (.CO(cobk1), .DP(dpkb1), .AN(a[1]), .BN(b[1]), .CN(cobk0), .CLKB(clkb));
  fcr f1 (.NN(dn1), .NP(dpk1), .CLKB(clkb));
  // bit 2
  wire an2, bn2, dn2, dpk2, dpkb2, cok2, cobk2;
  inv_x1 u_an2 (.Y(an2), .A(a[2]));
  inv_x1 u_bn2 (.Y(bn2), .A(b[2]));
  wire c2, cb2;
  inv_x1 u_c2 (.Y(c2), .A(cok1));
  inv_x1 u_cb2 (.Y(cb2), .A(cobk1));
  n_sum s2 (.SN(sn[2]), .DN(dn2), .A(a[2]), .AN(an2), .B(b[2]), .BN(bn2), .C(c2), .CN(cb2), .CLK(clk));
  p_carry k2 (.CO(cok2), .DP(dpk2), .AN(an2), .BN(bn2), .CN(cok1), .CLKB(clkb));
  p_carry kb2 (.CO(cobk2), .DP(dpkb2), .AN(a[2]), .BN(b[2]), .CN(cobk1), .CLKB(clkb));
  fcr f2 (.NN(dn2), .NP(dpk2), .CLKB(clkb));
  // bit 3
  wire an3, bn3, dn3, dpk3, dpkb3, cok3, cobk3;
  inv_x1 u_an3 (.Y(an3), .A(a[3]));
  inv_x1 u_bn3 (.Y(bn3), .A(b[3]));
  wire c3, cb3;
  inv_x1 u_c3 (.Y(c3), .A(cok2));
  inv_x1 u_cb3 (.Y(cb3), .A(cobk2));
  n_sum s3 (.SN(sn[3]), .DN(dn3), .A(a[3]), .AN(an3), .B(b[3]), .BN(bn3), .C(c3), .CN(cb3), .CLK(clk));
  p_carry k3 (.CO(cok3), .DP(dpk3), .AN(an3), .BN(bn3), .CN(cok2), .CLKB(clkb));
  p_carry kb3 (.CO(cobk3), .DP(dpkb3), .AN(a[3]), .BN(b[3]), .CN(cobk2), .CLKB(clkb));
  fcr f3 (.NN(dn3), .NP(dpk3), .CLKB(clkb));
  assign cout_n = cok3;
  tspc_dff r0 (.Q(q[0]), .D(sn[0]), .CLK(cap));
  tspc_dff r1 (.Q(q[1]), .D(sn[1]), .CLK(cap));
  tspc_dff r2 (.Q(q[2]), .D(sn[2]), .CLK(cap));
  tspc_dff r3 (.Q(q[3]), .D(sn[3]), .CLK(cap));
  tspc_dff rc (.Q(qc), .D(cok3), .CLK(cap));
  // the 2/3 divider chain, programmed by the registered sum
  wire dck, p0, p1, p2, dc1, dc2, dk1, dk2, dm1, dm2, dmhi;
  buf_x2 u_dck (.X(dck), .A(mclk));
  inv_x1 u_p0 (.Y(p0), .A(q[0]));
  inv_x1 u_p1 (.Y(p1), .A(q[1]));
  inv_x1 u_p2 (.Y(p2), .A(q[2]));
  tiehi u_dmhi (.H(dmhi));
  tspc_div23 dv0 (.CLKOUT(dc1), .MODOUT(fdiv), .CLK(dck), .P(p0), .MODIN(dm1));
  // each CLKOUT reaches the next CLK through a buf_x2: a bare CLKOUT edge is slower than
  // the CLK slew the cell is characterised for (its Liberty max_transition)
  buf_x2 u_dc1 (.X(dk1), .A(dc1));
  buf_x2 u_dc2 (.X(dk2), .A(dc2));
  tspc_div23 dv1 (.CLKOUT(dc2), .MODOUT(dm1), .CLK(dk1), .P(p1), .MODIN(dm2));
  tspc_div23 dv2 (.CLKOUT(cdiv), .MODOUT(dm2), .CLK(dk2), .P(p2), .MODIN(dmhi));
endmodule
