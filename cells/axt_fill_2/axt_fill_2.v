// Fill with rails, wells and the VMID strap, and no logic.
`timescale 1ns/1ps
`celldefine
module axt_fill_2 ();
endmodule
`endcelldefine
