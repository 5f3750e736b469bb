// One literal, the smallest netlist that needs a row.
module axt_case (A, Y);
  input A;
  output Y;

  axt_nti_1 u_nti (.A(A), .Y(Y));
endmodule
