// Well tap with no logic.
`timescale 1ns/1ps
`celldefine
module axt_tap_1 ();
endmodule
`endcelldefine
