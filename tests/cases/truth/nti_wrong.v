// Negative ternary inverter that reads level 1 as level 0, for the comparison test.
`timescale 1ns/1ps
module axt_nti_1 (A, Y);
  input A;
  output Y;

  assign Y = (A === 1'b0 || A === 1'bx) ? 1'b1 : 1'b0;
endmodule
