// Decoupling capacitance on VMID with no logic.
`timescale 1ns/1ps
`celldefine
module axt_decapm_4 ();
endmodule
`endcelldefine
