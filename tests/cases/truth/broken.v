// Negative ternary inverter whose assignment does not parse.
module axt_nti_1 (A, Y);
  input A;
  output Y;

  assign Y = (A === 1'b0) ? 1'b1 :
endmodule
