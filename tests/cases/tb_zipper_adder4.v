// Gate-level test of demo/zipper_adder.v (issue 7), run by tests/test_demo.py with Icarus
// on OpenROAD's routed netlist and lib/shtick_hv.v: every (a, b, cin) is applied while MCLK
// is low (precharge) and the sum read at the end of evaluate; the outputs must also return
// to their precharge levels, and the TSPC registers hold the sum through precharge.
// Prints "errors N".
`timescale 1ns/1ps
module tb;
  reg mclk = 0; reg [3:0] a, b; reg cin;
  wire [3:0] sn, q; wire cout_n, qc;
  zipper_adder4 dut (.mclk(mclk), .a(a), .b(b), .cin(cin), .sn(sn), .cout_n(cout_n), .q(q), .qc(qc));
  integer i, errors = 0;
  initial begin
    for (i = 0; i < 512; i = i + 1) begin
      {cin, b, a} = i; #5 mclk = 1; #4;
      if ({~cout_n, ~sn} !== a + b + cin) begin errors = errors + 1; $display("bad %d+%d+%d: %b %b", a, b, cin, ~cout_n, ~sn); end
      #1 mclk = 0; #1;
      if (sn !== 4'b0 || cout_n !== 1'b1) begin errors = errors + 1; $display("precharge bad"); end
      if ({~qc, ~q} !== a + b + cin) begin errors = errors + 1; $display("register bad %d+%d+%d: %b %b", a, b, cin, ~qc, ~q); end
    end
    $display("errors %0d", errors); $finish;
  end
endmodule
