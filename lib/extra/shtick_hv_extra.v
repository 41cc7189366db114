// shtick_hv: functional models written by shtick.views.verilog from the CDL.
// Supplies (VDD, VSS) are not ports, as in the kit's sg13g2_stdcell.v.
`timescale 1ns/1ps

`celldefine
module tspc_div23 (CLKOUT, MODOUT, CLK, P, MODIN);
  output CLKOUT;
  output MODOUT;
  input CLK;
  input P;
  input MODIN;
  // clocked state machine read from the transistors: state bits qbA, qbB, qbC (the cell's nets),
  // loaded together at every posedge CLK. They start unknown (x), as the charge
  // on the dynamic nodes does: no input sets them.
  reg iq_qbA, iq_qbB, iq_qbC;
  always @(posedge CLK) begin
    iq_qbA <= (~iq_qbA & iq_qbB & iq_qbC) | (iq_qbA & ~iq_qbB & ~iq_qbC);
    iq_qbB <= (iq_qbA & ~iq_qbC) | (iq_qbA & iq_qbB) | (~MODIN & iq_qbB & iq_qbC) | (~P & iq_qbB & iq_qbC);
    iq_qbC <= (iq_qbA & ~iq_qbC) | (iq_qbA & iq_qbB) | (~MODIN & iq_qbB & iq_qbC);
  end
  not (CLKOUT, iq_qbA);
  not (MODOUT, iq_qbC);
  specify
    (posedge CLK => (CLKOUT : ~((~iq_qbA & iq_qbB & iq_qbC) | (iq_qbA & ~iq_qbB & ~iq_qbC)))) = (0, 0);
    (posedge CLK => (MODOUT : ~((iq_qbA & ~iq_qbC) | (iq_qbA & iq_qbB) | (~MODIN & iq_qbB & iq_qbC)))) = (0, 0);
    $setup (P, posedge CLK, 0);
    $hold (posedge CLK, P, 0);
    $setup (MODIN, posedge CLK, 0);
    $hold (posedge CLK, MODIN, 0);
    $width (posedge CLK, 0);
    $width (negedge CLK, 0);
  endspecify
endmodule
`endcelldefine
