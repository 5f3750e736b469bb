// Negative ternary inverter with a binary output.
`timescale 1ns/1ps
`celldefine
module axt_nti_1 (A, Y);
  input A;
  output Y;

  // Levels 1 and 2 both read as high, and an undriven input gives x.
  assign Y = (A === 1'b0) ? 1'b1 :
             (A === 1'bx || A === 1'b1) ? 1'b0 : 1'bx;
endmodule
`endcelldefine
