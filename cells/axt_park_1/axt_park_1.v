// Dual-rail park multiplexer: A/AN while SLEEP is low, P/PN while it is high.
`timescale 1ns/1ps
`celldefine
module axt_park_1 (A, AN, P, PN, SLEEP, SLEEPN, Y, YN);
  input A, AN, P, PN, SLEEP, SLEEPN;
  output Y, YN;

  // Each rail is passed as it is, level 1 (1'bx) included. A SLEEP pair that is not
  // complementary turns both paths partly on, so the outputs are unknown.
  wire awake = (SLEEP === 1'b0 && SLEEPN === 1'b1);
  wire parked = (SLEEP === 1'b1 && SLEEPN === 1'b0);

  assign Y = awake ? A : parked ? P : 1'bx;
  assign YN = awake ? AN : parked ? PN : 1'bx;
endmodule
`endcelldefine
