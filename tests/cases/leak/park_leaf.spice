* A park cell with one resistor a rail, enough for the netlist checks.
.subckt axt_park_1 A AN P PN SLEEP SLEEPN VGND VMID VNB VPB VPWR Y YN
r1 A Y 1meg
r2 AN YN 1meg
.ends
