// Antenna diode with no logic.
`timescale 1ns/1ps
`celldefine
module axt_ant_1 (DIODE);
  input DIODE;
endmodule
`endcelldefine
