// First axtern block: literal chains, dual-rail AND, OR and cycling cells, a park multiplexer, the ties,
// a diode and a spare, placed as written.
module axt_block (A, AN, B, BN, C, CN, D, DN, SLEEP, SLEEPN, YA, YB, YP, Y, YN, YO, YON, YC, YCN, PY, PYN, TM,
                  HI, LO, SNY);
  input A;
  input AN;
  input B;
  input BN;
  input C;
  input CN;
  input D;
  input DN;
  input SLEEP;
  input SLEEPN;
  output YA;
  output YB;
  output YP;
  output Y;
  output YN;
  output PY;
  output PYN;
  output YO;
  output YON;
  output YC;
  output YCN;
  output TM;
  output HI;
  output LO;
  output SNY;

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

  // PARK MULTIPLEXER
  axt_park_1 u_park (.A(A), .AN(AN), .P(B), .PN(BN), .SLEEP(SLEEP), .SLEEPN(SLEEPN), .Y(PY), .YN(PYN));

  // VMID TIE
  axt_tiem_1 u_tiem (.TM(TM));

  // LEVEL 0 AND 2 TIES
  axt_conb_1 u_conb (.HI(HI), .LO(LO));

  // ANTENNA DIODE
  axt_ant_1 u_ant (.DIODE(A));

  // SPARE GATES
  // One output is a port, so that the floorplan's dead-logic pass keeps the instance, and the rest
  // stay open as a spare's outputs do.
  axt_spare_1 u_spare (.NY(SNY), .PY(), .Y(), .YN());
endmodule
