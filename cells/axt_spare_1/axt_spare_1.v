// Spare literal pair and dual-rail AND, every input tied inside.
`timescale 1ns/1ps
`celldefine
module axt_spare_1 (NY, PY, Y, YN);
  output NY;
  output PY;
  output Y;
  output YN;

  // A and B sit at level 0 and AN and BN at level 2, so the NTI and PTI give 2 and the AND 0.
  assign NY = 1'b1;
  assign PY = 1'b1;
  assign Y = 1'b0;
  assign YN = 1'b1;
endmodule
`endcelldefine
