// Gate-level test of demo/zipper_adder.v (the demonstrator's 4-bit zipper adder and its
// 2/3-cell divider chain), run by tests/test_demo.py with Icarus
// on OpenROAD's routed netlist and lib/shtick_hv.v: every (a, b, cin) is applied while MCLK
// is low (precharge) and the sum read at the end of evaluate; the outputs must also return
// to their precharge levels, and the TSPC registers hold the sum through precharge.
// Each vector is held for HOLD MCLK periods, long enough for the 2/3 divider chain (P from
// the registered sum) to settle on its new modulus: the last interval between two rising
// edges of fdiv must be 8 + sum[2:0] MCLK periods, and every modulus 8..15 must be met.
// The divider cells have no reset (their state bits start unknown, as the charge on their
// dynamic nodes does): each starts from one of the states the cell reaches
// (shtick.views.fsm; the state bits are the model's iq_ regs): states with C = 0 (qbC = 1),
// whose next state does not read P, since P (from the registers) is unknown until MCLK
// first falls; A differs between the cells.
// Prints "adder errors N", "divider errors N", "moduli N" (distinct moduli checked) and
// "errors N" (the sum of both error counts, plus one per modulus never checked).
`timescale 1ns/1ps
module tb;
  parameter HOLD = 48;
  reg mclk = 0; reg [3:0] a, b; reg cin;
  wire [3:0] sn, q; wire cout_n, qc, fdiv, cdiv;
  zipper_adder4 dut (.mclk(mclk), .a(a), .b(b), .cin(cin), .sn(sn), .cout_n(cout_n), .q(q), .qc(qc),
                     .fdiv(fdiv), .cdiv(cdiv));
  integer i, k, m, cycle = 0, last = -1, gap = -1, nedge = 0, errors = 0, derrors = 0, nmod = 0;
  reg [15:0] seen = 0;
  initial begin
    dut.dv0.iq_qbA = 1'b0; dut.dv0.iq_qbC = 1'b1;
    dut.dv1.iq_qbA = 1'b1; dut.dv1.iq_qbC = 1'b1;
    dut.dv2.iq_qbA = 1'b0; dut.dv2.iq_qbC = 1'b1;
  end
  always @(posedge mclk) cycle = cycle + 1;
  always @(posedge fdiv) begin
    if (last >= 0) gap = cycle - last;
    last = cycle; nedge = nedge + 1;
  end
  initial begin
    for (i = 0; i < 512; i = i + 1) begin
      {cin, b, a} = i; nedge = 0; last = -1; gap = -1;
      for (k = 0; k < HOLD; k = k + 1) begin
        #5 mclk = 1; #4;
        if ({~cout_n, ~sn} !== a + b + cin) begin errors = errors + 1; $display("bad %d+%d+%d: %b %b", a, b, cin, ~cout_n, ~sn); end
        #1 mclk = 0; #1;
        if (sn !== 4'b0 || cout_n !== 1'b1) begin errors = errors + 1; $display("precharge bad"); end
        if ({~qc, ~q} !== a + b + cin) begin errors = errors + 1; $display("register bad %d+%d+%d: %b %b", a, b, cin, ~qc, ~q); end
      end
      m = 8 + ((a + b + cin) & 7);
      if (nedge < 3 || gap !== m) begin
        derrors = derrors + 1;
        $display("divider bad %d+%d+%d: %0d edges, last interval %0d, expected %0d", a, b, cin, nedge, gap, m);
      end else if (!seen[m]) begin seen[m] = 1; nmod = nmod + 1; end
    end
    $display("adder errors %0d", errors);
    $display("divider errors %0d", derrors);
    $display("moduli %0d", nmod);
    $display("errors %0d", errors + derrors + (8 - nmod));
    $finish;
  end
endmodule
