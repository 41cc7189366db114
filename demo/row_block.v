// Demonstrator blocks of the shtick_hv row cells, routed by demo/flow.tcl (the specification,
// What CI checks on every landing: "OpenROAD places and routes a block using every cell").
// Flat structural Verilog (OpenROAD's reader takes no generate blocks). Supplies are not
// ports (as in lib/shtick_hv.v); the flow connects VDD/VSS globally.

// row_block: four inverter/buffer chains of mixed drive, a fan-out tree and tie-driven
// outputs. y = a, yn = ~a, fo = a[3], hi = 1, lo = 0.
module row_block (a, y, yn, fo, hi, lo);
  input  [3:0] a;
  output [3:0] y;
  output [3:0] yn;
  output [3:0] fo;
  output hi, lo;
  // chain 0
  wire c0_n1, c0_n2, c0_n3, c0_n4, c0_n5;
  inv_x1 c0_u1 (.Y(c0_n1), .A(a[0]));
  inv_x1 c0_u2 (.Y(c0_n2), .A(c0_n1));
  buf_x2 c0_u3 (.X(c0_n3), .A(c0_n2));
  inv_x4 c0_u4 (.Y(c0_n4), .A(c0_n3));
  inv_x1 c0_u5 (.Y(c0_n5), .A(c0_n4));
  buf_x2 c0_u6 (.X(y[0]), .A(c0_n5));
  inv_x4 c0_u7 (.Y(yn[0]), .A(c0_n5));
  // chain 1
  wire c1_n1, c1_n2, c1_n3, c1_n4, c1_n5;
  inv_x1 c1_u1 (.Y(c1_n1), .A(a[1]));
  inv_x1 c1_u2 (.Y(c1_n2), .A(c1_n1));
  buf_x2 c1_u3 (.X(c1_n3), .A(c1_n2));
  inv_x4 c1_u4 (.Y(c1_n4), .A(c1_n3));
  inv_x1 c1_u5 (.Y(c1_n5), .A(c1_n4));
  buf_x2 c1_u6 (.X(y[1]), .A(c1_n5));
  inv_x4 c1_u7 (.Y(yn[1]), .A(c1_n5));
  // chain 2
  wire c2_n1, c2_n2, c2_n3, c2_n4, c2_n5;
  inv_x1 c2_u1 (.Y(c2_n1), .A(a[2]));
  inv_x1 c2_u2 (.Y(c2_n2), .A(c2_n1));
  buf_x2 c2_u3 (.X(c2_n3), .A(c2_n2));
  inv_x4 c2_u4 (.Y(c2_n4), .A(c2_n3));
  inv_x1 c2_u5 (.Y(c2_n5), .A(c2_n4));
  buf_x2 c2_u6 (.X(y[2]), .A(c2_n5));
  inv_x4 c2_u7 (.Y(yn[2]), .A(c2_n5));
  // chain 3
  wire c3_n1, c3_n2, c3_n3, c3_n4, c3_n5;
  inv_x1 c3_u1 (.Y(c3_n1), .A(a[3]));
  inv_x1 c3_u2 (.Y(c3_n2), .A(c3_n1));
  buf_x2 c3_u3 (.X(c3_n3), .A(c3_n2));
  inv_x4 c3_u4 (.Y(c3_n4), .A(c3_n3));
  inv_x1 c3_u5 (.Y(c3_n5), .A(c3_n4));
  buf_x2 c3_u6 (.X(y[3]), .A(c3_n5));
  inv_x4 c3_u7 (.Y(yn[3]), .A(c3_n5));
  // fan-out tree from a[3]
  wire root, r1;
  buf_x2 f_root (.X(root), .A(a[3]));
  inv_x4 f_inv (.Y(r1), .A(root));
  wire f0_m;
  inv_x1 f0_i (.Y(f0_m), .A(r1));
  inv_x1 f0_b (.Y(fo[0]), .A(f0_m));
  wire f1_m;
  inv_x1 f1_i (.Y(f1_m), .A(r1));
  inv_x1 f1_b (.Y(fo[1]), .A(f1_m));
  wire f2_m;
  inv_x1 f2_i (.Y(f2_m), .A(r1));
  inv_x1 f2_b (.Y(fo[2]), .A(f2_m));
  wire f3_m;
  inv_x1 f3_i (.Y(f3_m), .A(r1));
  inv_x1 f3_b (.Y(fo[3]), .A(f3_m));
  tiehi t_hi (.H(hi));
  tielo t_lo (.L(lo));
endmodule

// row_all: every cell of the library at least once: the row cells (ties, fill, decap and
// tap included), the domino and zipper gates and the FCR switch (clocked by clk, clkb),
// the TSPC flip-flops and dividers (q, qn, m: the 2/3 divider cell with P = b, MODIN = c),
// y = ~a, x = a, hi = 1, lo = 0; d[*] are the domino outputs.
module row_all (a, b, c, clk, y, x, x4, hi, lo, d, q, qn, m);
  input  a, b, c, clk;
  output y, x, x4, hi, lo;
  output [9:0] d;
  output [2:0] q;
  output qn;
  output [1:0] m;
  wire n1, n2, n3, bn, cn, clkb, dn_s, dp_c;
  inv_x1   c_inv_x1 (.Y(n1), .A(a));
  inv_x4   c_inv_x4 (.Y(n2), .A(n1));
  buf_x2   c_buf_x2 (.X(x), .A(n2));
  inv_x2   c_inv_x2 (.Y(n3), .A(n2));
  buf_x4   c_buf_x4 (.X(x4), .A(n3));
  inv_x1   c_inv_y  (.Y(y), .A(n2));
  inv_x1   c_bn (.Y(bn), .A(b));
  inv_x1   c_cn (.Y(cn), .A(c));
  inv_x4   c_clkb (.Y(clkb), .A(clk));
  tiehi    c_tiehi  (.H(hi));
  tielo    c_tielo  (.L(lo));
  decap_x4 c_decap_x4 ();
  tap      c_tap ();
  fill_x1  c_fill_x1 ();
  fill_x2  c_fill_x2 ();
  fill_x4  c_fill_x4 ();
  n_and2   c_n_and2 (.Y(d[0]), .DN(), .A(a), .B(b), .CLK(clk));
  n_or2    c_n_or2 (.Y(d[1]), .DN(), .A(a), .B(b), .CLK(clk));
  n_xor2   c_n_xor2 (.Y(d[2]), .DN(), .A(a), .AN(n1), .B(b), .BN(bn), .CLK(clk));
  p_and2   c_p_and2 (.Y(d[3]), .DP(), .AN(n1), .BN(bn), .CLKB(clkb));
  p_or2    c_p_or2 (.Y(d[4]), .DP(), .AN(n1), .BN(bn), .CLKB(clkb));
  p_xor2   c_p_xor2 (.Y(d[5]), .DP(), .A(a), .AN(n1), .B(b), .BN(bn), .CLKB(clkb));
  n_carry  c_n_carry (.CO(d[6]), .DN(), .A(a), .B(b), .C(c), .CLK(clk));
  n_sum    c_n_sum (.SN(d[7]), .DN(dn_s), .A(a), .AN(n1), .B(b), .BN(bn), .C(c), .CN(cn), .CLK(clk));
  p_carry  c_p_carry (.CO(d[8]), .DP(dp_c), .AN(n1), .BN(bn), .CN(cn), .CLKB(clkb));
  p_sum    c_p_sum (.S(d[9]), .DP(), .A(a), .AN(n1), .B(b), .BN(bn), .C(c), .CN(cn), .CLKB(clkb));
  fcr      c_fcr (.NN(dn_s), .NP(dp_c), .CLKB(clkb));
  tspc_dff  c_tspc_dff (.Q(q[0]), .D(a), .CLK(clk));
  tspc_dffr c_tspc_dffr (.Q(q[1]), .D(b), .RN(c), .CLK(clk));
  tspc_div2 c_tspc_div2 (.Q(q[2]), .QN(qn), .CLK(clk));
  tspc_div23 c_tspc_div23 (.CLKOUT(m[0]), .MODOUT(m[1]), .CLK(clk), .P(b), .MODIN(c));
endmodule
