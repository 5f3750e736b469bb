// Dual-rail ternary product mod 3 of the pairs A/AN and B/BN, with its complement.
`timescale 1ns/1ps
`celldefine
module axt_mul3_1 (A, AN, B, BN, Y, YN);
  input A, AN, B, BN;
  output Y, YN;

  // LEVEL DECODE
  // Each pair gives 0, 1 or 2, or 3 where the rails are undriven or disagree (AN must be 2 - A).
  function [1:0] trit (input rail, input rail_n);
    begin
      if (rail === 1'b0 && rail_n === 1'b1)
        trit = 2'd0;
      else if (rail === 1'bx && rail_n === 1'bx)
        trit = 2'd1;
      else if (rail === 1'b1 && rail_n === 1'b0)
        trit = 2'd2;
      else
        trit = 2'd3;
    end
  endfunction

  function level (input [1:0] value);
    level = (value == 2'd0) ? 1'b0 : (value == 2'd2) ? 1'b1 : 1'bx;
  endfunction

  wire [1:0] a = trit(A, AN);
  wire [1:0] b = trit(B, BN);
  wire [3:0] full = a * b;
  wire [1:0] product = (a == 2'd3 || b == 2'd3) ? 2'd3 : full % 3;

  assign Y = level(product);
  assign YN = (product == 2'd3) ? 1'bx : level(2'd2 - product);
endmodule
`endcelldefine
