// metal2_block: corpus cells laid out with Metal2 stubs and trunks (transmission-gate and
// AOI muxes and XORs, a mirror adder's carry) among the library's inverters and buffers, so
// that the router must run Metal2-Metal5 over and beside their Metal2 obstructions.
// y = s ? b : a, z = y ^ c, both through buffers; co, con: the carry of a[0], b[0], c[0].
// Flat structural Verilog; supplies are connected by the flow (global_connect).
module metal2_block (a, b, c, s, y, z, co, con);
  input  [3:0] a;
  input  [3:0] b;
  input  [3:0] c;
  input  s;
  output [3:0] y;
  output [3:0] z;
  output co;
  output con;
  wire [3:0] m, x;
  wire sb;
  buf_x2 u_s (.X(sb), .A(s));
  c_fa_carry_mirror_x1 u_c (.CO(co), .CON(con), .A(a[0]), .B(b[0]), .CI(c[0]));
  c_mux2_tg_x1 u_m0 (.Y(m[0]), .A0(a[0]), .A1(b[0]), .S(sb));
  c_mux2_tg_x1 u_m1 (.Y(m[1]), .A0(a[1]), .A1(b[1]), .S(sb));
  c_mux2_aoi_x1 u_m2 (.Y(m[2]), .A0(a[2]), .A1(b[2]), .S(sb));
  c_mux2_aoi_x1 u_m3 (.Y(m[3]), .A0(a[3]), .A1(b[3]), .S(sb));
  c_xor2_tg_x1 u_x0 (.Y(x[0]), .A(m[0]), .B(c[0]));
  c_xor2_tg_x1 u_x1 (.Y(x[1]), .A(m[1]), .B(c[1]));
  c_xor2_aoi_x1 u_x2 (.Y(x[2]), .A(m[2]), .B(c[2]));
  c_xor2_aoi_x1 u_x3 (.Y(x[3]), .A(m[3]), .B(c[3]));
  buf_x2 u_y0 (.X(y[0]), .A(m[0]));
  buf_x2 u_y1 (.X(y[1]), .A(m[1]));
  buf_x2 u_y2 (.X(y[2]), .A(m[2]));
  buf_x2 u_y3 (.X(y[3]), .A(m[3]));
  buf_x2 u_z0 (.X(z[0]), .A(x[0]));
  buf_x2 u_z1 (.X(z[1]), .A(x[1]));
  buf_x2 u_z2 (.X(z[2]), .A(x[2]));
  buf_x2 u_z3 (.X(z[3]), .A(x[3]));
endmodule
