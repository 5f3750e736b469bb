// Tie cell that holds TM at level 1.
`timescale 1ns/1ps
`celldefine
module axt_tiem_1 (TM);
  output TM;

  assign TM = 1'bx;
endmodule
`endcelldefine
