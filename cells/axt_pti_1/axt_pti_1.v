// Positive ternary inverter with a binary output.
`timescale 1ns/1ps
`celldefine
module axt_pti_1 (A, Y);
  input A;
  output Y;

  // Levels 0 and 1 both read as low, and an undriven input gives x.
  assign Y = (A === 1'b0 || A === 1'bx) ? 1'b1 :
             (A === 1'b1) ? 1'b0 : 1'bx;
endmodule
`endcelldefine
