// Demonstrator blocks of the shtick_hv row cells (issue 7), routed by demo/flow.tcl.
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

// row_all: every cell of the row at least once, ties, fill, decap and tap included.
// y = ~a, x = a, hi = 1, lo = 0.
module row_all (a, y, x, hi, lo);
  input  a;
  output y, x, hi, lo;
  wire n1, n2;
  inv_x1   c_inv_x1 (.Y(n1), .A(a));
  inv_x4   c_inv_x4 (.Y(n2), .A(n1));
  buf_x2   c_buf_x2 (.X(x), .A(n2));
  inv_x1   c_inv_y  (.Y(y), .A(n2));
  tiehi    c_tiehi  (.H(hi));
  tielo    c_tielo  (.L(lo));
  decap_x4 c_decap_x4 ();
  tap      c_tap ();
  fill_x1  c_fill_x1 ();
  fill_x2  c_fill_x2 ();
  fill_x4  c_fill_x4 ();
endmodule
