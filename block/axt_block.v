// First axtern block: literal chains, a dual-rail AND, a park multiplexer, the ties, a diode and a spare, placed as written.
module axt_block (A, AN, B, BN, SLEEP, SLEEPN, YA, YB, YP, Y, YN, PY, PYN, TM, HI, LO, SNY, SPY, SY, SYN);
  input A;
  input AN;
  input B;
  input BN;
  input SLEEP;
  input SLEEPN;
  output YA;
  output YB;
  output YP;
  output Y;
  output YN;
  output PY;
  output PYN;
  output TM;
  output HI;
  output LO;
  output SNY;
  output SPY;
  output SY;
  output SYN;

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

  // PARK MULTIPLEXER
  axt_park_1 u_park (.A(A), .AN(AN), .P(B), .PN(BN), .SLEEP(SLEEP), .SLEEPN(SLEEPN), .Y(PY), .YN(PYN));

  // VMID TIE
  axt_tiem_1 u_tiem (.TM(TM));

  // LEVEL 0 AND 2 TIES
  axt_conb_1 u_conb (.HI(HI), .LO(LO));

  // ANTENNA DIODE
  axt_ant_1 u_ant (.DIODE(A));

  // SPARE GATES
  axt_spare_1 u_spare (.NY(SNY), .PY(SPY), .Y(SY), .YN(SYN));
endmodule
