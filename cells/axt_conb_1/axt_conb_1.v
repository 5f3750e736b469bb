// Tie cell that holds HI at level 2 and LO at level 0.
`timescale 1ns/1ps
`celldefine
module axt_conb_1 (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
