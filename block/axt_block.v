// First axtern block: literal chains, dual-rail AND, OR and cycling cells and a VMID tie, placed as written.
module axt_block (A, AN, B, BN, C, CN, D, DN, YA, YB, YP, Y, YN, YO, YON, YC, YCN, TM);
  input A;
  input AN;
  input B;
  input BN;
  input C;
  input CN;
  input D;
  input DN;
  output YA;
  output YB;
  output YP;
  output Y;
  output YN;
  output YO;
  output YON;
  output YC;
  output YCN;
  output TM;

  wire a1, a2, a3, b1;

  // LITERAL CHAIN ON A
  axt_nti_1 u_nti_a0 (.A(A), .Y(a1));
  axt_nti_1 u_nti_a1 (.A(a1), .Y(a2));
  axt_nti_1 u_nti_a2 (.A(a2), .Y(a3));
  axt_nti_1 u_nti_a3 (.A(a3), .Y(YA));

  // LITERALS ON B
  axt_nti_1 u_nti_b0 (.A(B), .Y(b1));
  axt_nti_1 u_nti_b1 (.A(b1), .Y(YB));
  axt_pti_1 u_pti_b0 (.A(B), .Y(YP));

  // DUAL-RAIL AND
  axt_and2n_1 u_and2n (.A(A), .AN(AN), .B(B), .BN(BN), .Y(Y), .YN(YN));

  // DUAL-RAIL OR
  axt_or2n_1 u_or2n (.A(C), .AN(CN), .B(D), .BN(DN), .Y(YO), .YN(YON));

  // DUAL-RAIL CYCLING
  axt_cyc1_1 u_cyc1 (.A(A), .AN(AN), .Y(YC), .YN(YCN));

  // VMID TIE
  axt_tiem_1 u_tiem (.TM(TM));
endmodule
