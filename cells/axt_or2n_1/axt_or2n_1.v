// Dual-rail ternary OR and NOR of the pairs A/AN and B/BN.
`timescale 1ns/1ps
`celldefine
module axt_or2n_1 (A, AN, B, BN, Y, YN);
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
  wire [1:0] high = (a == 2'd3 || b == 2'd3) ? 2'd3 : (a > b) ? a : b;

  assign Y = level(high);
  assign YN = (high == 2'd3) ? 1'bx : level(2'd2 - high);
endmodule
`endcelldefine
