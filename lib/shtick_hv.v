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
module buf_x4 (X, A);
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
module fcr (NN, NP, CLKB);
  inout NN;
  inout NP;
  input CLKB;
  // FCR charge-recycling switch: while CLKB = 1 it lets charge flow between NN and NP
  // (the dynamic nodes of an n-type and a p-type gate, both then precharging).
  // It shortens the precharge and saves energy but never decides a logic value,
  // so the model drives nothing; it has no timing arcs (see the Liberty view).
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
module inv_x2 (Y, A);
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
module n_and2 (Y, DN, A, B, CLK);
  output Y;
  inout DN;
  input A;
  input B;
  input CLK;
  // n-type domino gate: precharge while CLK = 0 (DN = 1, Y = 0);
  // evaluate while CLK = 1: DN flips, and holds, once (A & B).
  // Inputs must be monotonic during evaluate (rest -> active only).
  reg dn;
  wire fire = (A & B);
  always @(CLK or fire)
    if (CLK === 1'b0) dn = 1'b1;
    else if (CLK === 1'b1) begin
      if (fire === 1'b1) dn = 1'b0;
      else if (fire !== 1'b0 && dn === 1'b1) dn = 1'bx;
    end
    else dn = 1'bx;
  assign DN = dn;
  not (Y, dn);
  specify
    (posedge CLK => (Y : 1'b1)) = (0, 0);
    (negedge CLK => (Y : 1'b0)) = (0, 0);
    (posedge A => (Y : A)) = (0, 0);
    (posedge B => (Y : B)) = (0, 0);
    $setuphold (negedge CLK, posedge A, 0, 0);
    $setuphold (negedge CLK, posedge B, 0, 0);
    $width (posedge CLK, 0);
    $width (negedge CLK, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module n_carry (CO, DN, A, B, C, CLK);
  output CO;
  inout DN;
  input A;
  input B;
  input C;
  input CLK;
  // n-type domino gate: precharge while CLK = 0 (DN = 1, CO = 0);
  // evaluate while CLK = 1: DN flips, and holds, once (B & C) | (A & C) | (A & B).
  // Inputs must be monotonic during evaluate (rest -> active only).
  reg dn;
  wire fire = (B & C) | (A & C) | (A & B);
  always @(CLK or fire)
    if (CLK === 1'b0) dn = 1'b1;
    else if (CLK === 1'b1) begin
      if (fire === 1'b1) dn = 1'b0;
      else if (fire !== 1'b0 && dn === 1'b1) dn = 1'bx;
    end
    else dn = 1'bx;
  assign DN = dn;
  not (CO, dn);
  specify
    (posedge CLK => (CO : 1'b1)) = (0, 0);
    (negedge CLK => (CO : 1'b0)) = (0, 0);
    (posedge A => (CO : A)) = (0, 0);
    (posedge B => (CO : B)) = (0, 0);
    (posedge C => (CO : C)) = (0, 0);
    $setuphold (negedge CLK, posedge A, 0, 0);
    $setuphold (negedge CLK, posedge B, 0, 0);
    $setuphold (negedge CLK, posedge C, 0, 0);
    $width (posedge CLK, 0);
    $width (negedge CLK, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module n_or2 (Y, DN, A, B, CLK);
  output Y;
  inout DN;
  input A;
  input B;
  input CLK;
  // n-type domino gate: precharge while CLK = 0 (DN = 1, Y = 0);
  // evaluate while CLK = 1: DN flips, and holds, once (B) | (A).
  // Inputs must be monotonic during evaluate (rest -> active only).
  reg dn;
  wire fire = (B) | (A);
  always @(CLK or fire)
    if (CLK === 1'b0) dn = 1'b1;
    else if (CLK === 1'b1) begin
      if (fire === 1'b1) dn = 1'b0;
      else if (fire !== 1'b0 && dn === 1'b1) dn = 1'bx;
    end
    else dn = 1'bx;
  assign DN = dn;
  not (Y, dn);
  specify
    (posedge CLK => (Y : 1'b1)) = (0, 0);
    (negedge CLK => (Y : 1'b0)) = (0, 0);
    (posedge A => (Y : A)) = (0, 0);
    (posedge B => (Y : B)) = (0, 0);
    $setuphold (negedge CLK, posedge A, 0, 0);
    $setuphold (negedge CLK, posedge B, 0, 0);
    $width (posedge CLK, 0);
    $width (negedge CLK, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module n_sum (SN, DN, A, AN, B, BN, C, CN, CLK);
  output SN;
  inout DN;
  input A;
  input AN;
  input B;
  input BN;
  input C;
  input CN;
  input CLK;
  // n-type domino gate: precharge while CLK = 0 (DN = 1, SN = 0);
  // evaluate while CLK = 1: DN flips, and holds, once (AN & BN & CN) | (AN & B & C) | (A & BN & C) | (A & B & CN).
  // Inputs must be monotonic during evaluate (rest -> active only).
  reg dn;
  wire fire = (AN & BN & CN) | (AN & B & C) | (A & BN & C) | (A & B & CN);
  always @(CLK or fire)
    if (CLK === 1'b0) dn = 1'b1;
    else if (CLK === 1'b1) begin
      if (fire === 1'b1) dn = 1'b0;
      else if (fire !== 1'b0 && dn === 1'b1) dn = 1'bx;
    end
    else dn = 1'bx;
  assign DN = dn;
  not (SN, dn);
  specify
    (posedge CLK => (SN : 1'b1)) = (0, 0);
    (negedge CLK => (SN : 1'b0)) = (0, 0);
    (posedge A => (SN : A)) = (0, 0);
    (posedge AN => (SN : AN)) = (0, 0);
    (posedge B => (SN : B)) = (0, 0);
    (posedge BN => (SN : BN)) = (0, 0);
    (posedge C => (SN : C)) = (0, 0);
    (posedge CN => (SN : CN)) = (0, 0);
    $setuphold (negedge CLK, posedge A, 0, 0);
    $setuphold (negedge CLK, posedge AN, 0, 0);
    $setuphold (negedge CLK, posedge B, 0, 0);
    $setuphold (negedge CLK, posedge BN, 0, 0);
    $setuphold (negedge CLK, posedge C, 0, 0);
    $setuphold (negedge CLK, posedge CN, 0, 0);
    $width (posedge CLK, 0);
    $width (negedge CLK, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module n_xor2 (Y, DN, A, AN, B, BN, CLK);
  output Y;
  inout DN;
  input A;
  input AN;
  input B;
  input BN;
  input CLK;
  // n-type domino gate: precharge while CLK = 0 (DN = 1, Y = 0);
  // evaluate while CLK = 1: DN flips, and holds, once (AN & B) | (A & BN).
  // Inputs must be monotonic during evaluate (rest -> active only).
  reg dn;
  wire fire = (AN & B) | (A & BN);
  always @(CLK or fire)
    if (CLK === 1'b0) dn = 1'b1;
    else if (CLK === 1'b1) begin
      if (fire === 1'b1) dn = 1'b0;
      else if (fire !== 1'b0 && dn === 1'b1) dn = 1'bx;
    end
    else dn = 1'bx;
  assign DN = dn;
  not (Y, dn);
  specify
    (posedge CLK => (Y : 1'b1)) = (0, 0);
    (negedge CLK => (Y : 1'b0)) = (0, 0);
    (posedge A => (Y : A)) = (0, 0);
    (posedge AN => (Y : AN)) = (0, 0);
    (posedge B => (Y : B)) = (0, 0);
    (posedge BN => (Y : BN)) = (0, 0);
    $setuphold (negedge CLK, posedge A, 0, 0);
    $setuphold (negedge CLK, posedge AN, 0, 0);
    $setuphold (negedge CLK, posedge B, 0, 0);
    $setuphold (negedge CLK, posedge BN, 0, 0);
    $width (posedge CLK, 0);
    $width (negedge CLK, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module p_and2 (Y, DP, AN, BN, CLKB);
  output Y;
  inout DP;
  input AN;
  input BN;
  input CLKB;
  // p-type domino gate: precharge while CLKB = 1 (DP = 0, Y = 1);
  // evaluate while CLKB = 0: DP flips, and holds, once (~AN & ~BN).
  // Inputs must be monotonic during evaluate (rest -> active only).
  reg dp;
  wire fire = (~AN & ~BN);
  always @(CLKB or fire)
    if (CLKB === 1'b1) dp = 1'b0;
    else if (CLKB === 1'b0) begin
      if (fire === 1'b1) dp = 1'b1;
      else if (fire !== 1'b0 && dp === 1'b0) dp = 1'bx;
    end
    else dp = 1'bx;
  assign DP = dp;
  not (Y, dp);
  specify
    (negedge CLKB => (Y : 1'b0)) = (0, 0);
    (posedge CLKB => (Y : 1'b1)) = (0, 0);
    (negedge AN => (Y : AN)) = (0, 0);
    (negedge BN => (Y : BN)) = (0, 0);
    $setuphold (posedge CLKB, negedge AN, 0, 0);
    $setuphold (posedge CLKB, negedge BN, 0, 0);
    $width (posedge CLKB, 0);
    $width (negedge CLKB, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module p_carry (CO, DP, AN, BN, CN, CLKB);
  output CO;
  inout DP;
  input AN;
  input BN;
  input CN;
  input CLKB;
  // p-type domino gate: precharge while CLKB = 1 (DP = 0, CO = 1);
  // evaluate while CLKB = 0: DP flips, and holds, once (~BN & ~CN) | (~AN & ~CN) | (~AN & ~BN).
  // Inputs must be monotonic during evaluate (rest -> active only).
  reg dp;
  wire fire = (~BN & ~CN) | (~AN & ~CN) | (~AN & ~BN);
  always @(CLKB or fire)
    if (CLKB === 1'b1) dp = 1'b0;
    else if (CLKB === 1'b0) begin
      if (fire === 1'b1) dp = 1'b1;
      else if (fire !== 1'b0 && dp === 1'b0) dp = 1'bx;
    end
    else dp = 1'bx;
  assign DP = dp;
  not (CO, dp);
  specify
    (negedge CLKB => (CO : 1'b0)) = (0, 0);
    (posedge CLKB => (CO : 1'b1)) = (0, 0);
    (negedge AN => (CO : AN)) = (0, 0);
    (negedge BN => (CO : BN)) = (0, 0);
    (negedge CN => (CO : CN)) = (0, 0);
    $setuphold (posedge CLKB, negedge AN, 0, 0);
    $setuphold (posedge CLKB, negedge BN, 0, 0);
    $setuphold (posedge CLKB, negedge CN, 0, 0);
    $width (posedge CLKB, 0);
    $width (negedge CLKB, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module p_or2 (Y, DP, AN, BN, CLKB);
  output Y;
  inout DP;
  input AN;
  input BN;
  input CLKB;
  // p-type domino gate: precharge while CLKB = 1 (DP = 0, Y = 1);
  // evaluate while CLKB = 0: DP flips, and holds, once (~BN) | (~AN).
  // Inputs must be monotonic during evaluate (rest -> active only).
  reg dp;
  wire fire = (~BN) | (~AN);
  always @(CLKB or fire)
    if (CLKB === 1'b1) dp = 1'b0;
    else if (CLKB === 1'b0) begin
      if (fire === 1'b1) dp = 1'b1;
      else if (fire !== 1'b0 && dp === 1'b0) dp = 1'bx;
    end
    else dp = 1'bx;
  assign DP = dp;
  not (Y, dp);
  specify
    (negedge CLKB => (Y : 1'b0)) = (0, 0);
    (posedge CLKB => (Y : 1'b1)) = (0, 0);
    (negedge AN => (Y : AN)) = (0, 0);
    (negedge BN => (Y : BN)) = (0, 0);
    $setuphold (posedge CLKB, negedge AN, 0, 0);
    $setuphold (posedge CLKB, negedge BN, 0, 0);
    $width (posedge CLKB, 0);
    $width (negedge CLKB, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module p_sum (S, DP, A, AN, B, BN, C, CN, CLKB);
  output S;
  inout DP;
  input A;
  input AN;
  input B;
  input BN;
  input C;
  input CN;
  input CLKB;
  // p-type domino gate: precharge while CLKB = 1 (DP = 0, S = 1);
  // evaluate while CLKB = 0: DP flips, and holds, once (~AN & ~BN & ~CN) | (~AN & ~B & ~C) | (~A & ~BN & ~C) | (~A & ~B & ~CN).
  // Inputs must be monotonic during evaluate (rest -> active only).
  reg dp;
  wire fire = (~AN & ~BN & ~CN) | (~AN & ~B & ~C) | (~A & ~BN & ~C) | (~A & ~B & ~CN);
  always @(CLKB or fire)
    if (CLKB === 1'b1) dp = 1'b0;
    else if (CLKB === 1'b0) begin
      if (fire === 1'b1) dp = 1'b1;
      else if (fire !== 1'b0 && dp === 1'b0) dp = 1'bx;
    end
    else dp = 1'bx;
  assign DP = dp;
  not (S, dp);
  specify
    (negedge CLKB => (S : 1'b0)) = (0, 0);
    (posedge CLKB => (S : 1'b1)) = (0, 0);
    (negedge A => (S : A)) = (0, 0);
    (negedge AN => (S : AN)) = (0, 0);
    (negedge B => (S : B)) = (0, 0);
    (negedge BN => (S : BN)) = (0, 0);
    (negedge C => (S : C)) = (0, 0);
    (negedge CN => (S : CN)) = (0, 0);
    $setuphold (posedge CLKB, negedge A, 0, 0);
    $setuphold (posedge CLKB, negedge AN, 0, 0);
    $setuphold (posedge CLKB, negedge B, 0, 0);
    $setuphold (posedge CLKB, negedge BN, 0, 0);
    $setuphold (posedge CLKB, negedge C, 0, 0);
    $setuphold (posedge CLKB, negedge CN, 0, 0);
    $width (posedge CLKB, 0);
    $width (negedge CLKB, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module p_xor2 (Y, DP, A, AN, B, BN, CLKB);
  output Y;
  inout DP;
  input A;
  input AN;
  input B;
  input BN;
  input CLKB;
  // p-type domino gate: precharge while CLKB = 1 (DP = 0, Y = 1);
  // evaluate while CLKB = 0: DP flips, and holds, once (~AN & ~B) | (~A & ~BN).
  // Inputs must be monotonic during evaluate (rest -> active only).
  reg dp;
  wire fire = (~AN & ~B) | (~A & ~BN);
  always @(CLKB or fire)
    if (CLKB === 1'b1) dp = 1'b0;
    else if (CLKB === 1'b0) begin
      if (fire === 1'b1) dp = 1'b1;
      else if (fire !== 1'b0 && dp === 1'b0) dp = 1'bx;
    end
    else dp = 1'bx;
  assign DP = dp;
  not (Y, dp);
  specify
    (negedge CLKB => (Y : 1'b0)) = (0, 0);
    (posedge CLKB => (Y : 1'b1)) = (0, 0);
    (negedge A => (Y : A)) = (0, 0);
    (negedge AN => (Y : AN)) = (0, 0);
    (negedge B => (Y : B)) = (0, 0);
    (negedge BN => (Y : BN)) = (0, 0);
    $setuphold (posedge CLKB, negedge A, 0, 0);
    $setuphold (posedge CLKB, negedge AN, 0, 0);
    $setuphold (posedge CLKB, negedge B, 0, 0);
    $setuphold (posedge CLKB, negedge BN, 0, 0);
    $width (posedge CLKB, 0);
    $width (negedge CLKB, 0);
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

`celldefine
module tspc_dff (Q, D, CLK);
  output Q;
  input D;
  input CLK;
  // edge-triggered flip-flop: at every posedge CLK, Q <= (D).
  reg iq;
  always @(posedge CLK) iq <= (D);
  buf (Q, iq);
  specify
    (posedge CLK => (Q : (D))) = (0, 0);
    $setup (D, posedge CLK, 0);
    $hold (posedge CLK, D, 0);
    $width (posedge CLK, 0);
    $width (negedge CLK, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module tspc_dffr (Q, D, RN, CLK);
  output Q;
  input D;
  input RN;
  input CLK;
  // edge-triggered flip-flop: at every posedge CLK, Q <= (D & RN).
  reg iq;
  always @(posedge CLK) iq <= (D & RN);
  buf (Q, iq);
  specify
    (posedge CLK => (Q : (D & RN))) = (0, 0);
    $setup (D, posedge CLK, 0);
    $hold (posedge CLK, D, 0);
    $setup (RN, posedge CLK, 0);
    $hold (posedge CLK, RN, 0);
    $width (posedge CLK, 0);
    $width (negedge CLK, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module tspc_div2 (Q, QN, CLK);
  output Q;
  output QN;
  input CLK;
  // edge-triggered flip-flop: at every posedge CLK, the state iq <= (~iq).
  // iq starts unknown (x), as the charge on the dynamic nodes does.
  reg iq;
  always @(posedge CLK) iq <= (~iq);
  buf (Q, iq);
  not (QN, iq);
  specify
    (posedge CLK => (Q : (~iq))) = (0, 0);
    (posedge CLK => (QN : ~((~iq)))) = (0, 0);
    $width (posedge CLK, 0);
    $width (negedge CLK, 0);
  endspecify
endmodule
`endcelldefine

`celldefine
module tspc_div23 (CLKOUT, MODOUT, CLK, P, MODIN);
  output CLKOUT;
  output MODOUT;
  input CLK;
  input P;
  input MODIN;
  // clocked state machine read from the transistors: state bits qbA, qbC (the cell's nets),
  // loaded together at every posedge CLK. They start unknown (x), as the charge
  // on the dynamic nodes does: no input sets them.
  reg iq_qbA, iq_qbC;
  always @(posedge CLK) begin
    iq_qbA <= (~iq_qbA & iq_qbC) | (P & iq_qbA & ~iq_qbC);
    iq_qbC <= (iq_qbA) | (~MODIN & iq_qbC);
  end
  not (CLKOUT, iq_qbA);
  not (MODOUT, iq_qbC);
  specify
    (posedge CLK => (CLKOUT : ~((~iq_qbA & iq_qbC) | (P & iq_qbA & ~iq_qbC)))) = (0, 0);
    (posedge CLK => (MODOUT : ~((iq_qbA) | (~MODIN & iq_qbC)))) = (0, 0);
    $setup (P, posedge CLK, 0);
    $hold (posedge CLK, P, 0);
    $setup (MODIN, posedge CLK, 0);
    $hold (posedge CLK, MODIN, 0);
    $width (posedge CLK, 0);
    $width (negedge CLK, 0);
  endspecify
endmodule
`endcelldefine
