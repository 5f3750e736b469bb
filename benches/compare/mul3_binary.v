// Mod-3 product of two trits, each on two wires: bit 1 is set for 2 and bit 0 for 1, never both.
module mul3_binary (a, b, y);
  input [1:0] a, b;
  output [1:0] y;

  // With code 11 unused, equal nonzero trits give 1 and unequal ones give 2.
  assign y[0] = (a[0] & b[0]) | (a[1] & b[1]);
  assign y[1] = (a[0] & b[1]) | (a[1] & b[0]);
endmodule
