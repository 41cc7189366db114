// shtick_hv: functional models written by shtick.views.verilog from the CDL.
// Supplies (VDD, VSS) are not ports, as in the kit's sg13g2_stdcell.v.
`timescale 1ns/1ps

`celldefine
module buf_x2 (X, A);
  output X;
  input A;
  assign X = (A);
  specify
    (A => X) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module decap_x4 ();
endmodule
`endcelldefine

`celldefine
module fill_x1 ();
endmodule
`endcelldefine

`celldefine
module fill_x2 ();
endmodule
`endcelldefine

`celldefine
module fill_x4 ();
endmodule
`endcelldefine

`celldefine
module inv_x1 (Y, A);
  output Y;
  input A;
  assign Y = (~A);
  specify
    (A => Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module inv_x4 (Y, A);
  output Y;
  input A;
  assign Y = (~A);
  specify
    (A => Y) = (0, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module tap ();
endmodule
`endcelldefine

`celldefine
module tiehi (H);
  output H;
  assign H = 1'b1;
endmodule
`endcelldefine

`celldefine
module tielo (L);
  output L;
  assign L = 1'b0;
endmodule
`endcelldefine
